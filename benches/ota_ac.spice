ota_ac: first-resonator ota and cmfb, differential and common-mode loop gain at the code 0 and alpha 0.9 loads

.param vcm=0.6 vcmx=0.3
.param unit_side=6.78u

* boost ratio of swbs with A at 0.6 V, g - bb over vdd in the switch bench's transient at 340 to 344 ns
* the ratio is 0.8195 at ss_1v08, 0.7998 at tt_1v20 and 0.7750 at ff_1v32, within 0.1 % from -40 to 125 C
* it moves mostly with the boost capacitor's mim corner, so the kit's cap_carea picks the value
.param boost_ratio = {cap_carea > 1.6e-15 ? 0.8195 : (cap_carea < 1.4e-15 ? 0.7750 : 0.7998)}
.param boost = {boost_ratio * vdd}

* cf's output switch with its line held high
* the boost capacitor is open at dc, so a source through 1 GH holds the gate at bb + boost at dc only
* checked once against the switch bench's transient at every corner and temperature, with one more
* switch closed at 0.6 V in a copy of this deck: the gate to A agreed within 0.9 mV and a unit's
* on-resistance within 0.3 % (106.5 against 106.8 ohm at ss, 1.08 V, -40 C)
.subckt output_switch a b en vdd vss
xswitch a b en vss vdd vss swbs m=4
bservo servo 0 v = v(xswitch.bb) + {boost}
lservo servo xswitch.g 1e9
.ends

* transfer-phase network of one resonator half pair, code 0.9: cf, calpha and cs at the summing node
.subckt network_alpha outp outn sump sumn vcm vcmx en vdd vss
xtgp outp fbp en vss vdd vss swtg_l m=4
xtgn outn fbn en vss vdd vss swtg_l m=4
xcip fbp plp cap_cmim w={unit_side} l={unit_side} m=40
xcin fbn pln cap_cmim w={unit_side} l={unit_side} m=40
xswp sumn plp en vdd vss swn_l m=4
xswn sump pln en vdd vss swn_l m=4
xcfp sump vcm cap_cmim w={unit_side} l={unit_side} m=72
xcfn sumn vcm cap_cmim w={unit_side} l={unit_side} m=72
xcap sump vcm cap_cmim w={unit_side} l={unit_side} m=9
xcan sumn vcm cap_cmim w={unit_side} l={unit_side} m=9
xcsp sump vcm cap_cmim w={unit_side} l={unit_side} m=10
xcsn sumn vcm cap_cmim w={unit_side} l={unit_side} m=10
xcfop outp sfp en vdd vss output_switch
xcfon outn sfn en vdd vss output_switch
xsfp sfp vcmx cap_cmim w={unit_side} l={unit_side} m=72
xsfn sfn vcmx cap_cmim w={unit_side} l={unit_side} m=72
xr2p outp vcmx cap_cmim w=17.3u l=17.3u m=1
xr2n outn vcmx cap_cmim w=17.3u l=17.3u m=1
.ends

* code 0: both alpha paths open, cs alone at the summing node
.subckt network_zero outp outn sump sumn vcm vcmx en vdd vss
xtgp outp fbp en vss vdd vss swtg_l m=4
xtgn outn fbn en vss vdd vss swtg_l m=4
xcip fbp plp cap_cmim w={unit_side} l={unit_side} m=40
xcin fbn pln cap_cmim w={unit_side} l={unit_side} m=40
xswp sumn plp en vdd vss swn_l m=4
xswn sump pln en vdd vss swn_l m=4
xcsp sump vcm cap_cmim w={unit_side} l={unit_side} m=10
xcsn sumn vcm cap_cmim w={unit_side} l={unit_side} m=10
xr2p outp vcmx cap_cmim w=17.3u l=17.3u m=1
xr2n outn vcmx cap_cmim w=17.3u l=17.3u m=1
.ends

* one load, measured twice: the differential loop opened at the ota input, the common-mode loop opened at vctl
.subckt loops ind_p ind_n retd_p retd_n outd_p outd_n ctly ctlx outc_p outc_n sumc_p sumc_n
+ vbp vbpc vbn vbns vbnc vbref vcm vcmx p1 p2 vdd vss
xotad ind_p ind_n vctld vbp vbpc vbn vbns vbnc outd_p outd_n vdd vss ota m=4
xcmfbd outd_p outd_n vcm vbref p1 p2 vctld vdd vss cmfb m=4

* the dummy gives the return nodes and ctlx the input and control-gate load of the ota
* 1 Gohm, not more: switch junction leakage through a larger resistor moves the return nodes off vcmx
xdummy retd_p retd_n ctlx vbp vbpc vbn vbns vbnc dummy_out dummy_out vdd vss ota m=4
vdummy dummy_out 0 {vcm}
rretp retd_p vcmx 1e9
rretn retd_n vcmx 1e9

xotac sumc_p sumc_n ctly vbp vbpc vbn vbns vbnc outc_p outc_n vdd vss ota m=4
xcmfbc outc_p outc_n vcm vbref p1 p2 ctlx vdd vss cmfb m=4
lsump sumc_p vcmx 1e9
lsumn sumc_n vcmx 1e9

* the sensing capacitors hold vcm - vbref in steady state; these sources set that charge at dc only, through 1 GH
bservod servod 0 v = v(vbref) + (v(outd_p) + v(outd_n))/2 - v(vcm)
lservod servod vctld 1e9
bservoc servoc 0 v = v(vbref) + (v(outc_p) + v(outc_n))/2 - v(vcm)
lservoc servoc ctly 1e9
lbreak ctlx ctly 1e9
.ends

* supplies and references
vsupply vdd 0 {vdd}
vground vss 0 0
vcmsource vcmsource 0 {vcm}
rcm vcmsource vcm 50
vcmxsource vcmxsource 0 {vcmx}
rcmx vcmxsource vcmx 50
ibias vdd ibias 10u
rbiassource vdd ibias 10e6
xbias ibias vbp vbpc vbn vbns vbnc vbref vdd vss bias

* phases held in p1, so set 1 refreshes and set 2 senses
vp1source p1source 0 {vdd}
rp1 p1source p1 50
vp2source p2source 0 0
rp2 p2source p2 50

* alpha 0.9 load
vdrivep_a ind_p_a vcmx dc 0 ac 0.5
vdriven_a ind_n_a vcmx dc 0 ac 0.5 180
vcmdrive_a cmdrive_a 0 dc 0 ac 1
ccmdrive_a cmdrive_a ctly_a 1
xalpha ind_p_a ind_n_a retd_p_a retd_n_a outd_p_a outd_n_a ctly_a ctlx_a outc_p_a outc_n_a sumc_p_a sumc_n_a
+ vbp vbpc vbn vbns vbnc vbref vcm vcmx p1 p2 vdd vss loops
xnetd_a outd_p_a outd_n_a retd_p_a retd_n_a vcm vcmx vdd vdd vss network_alpha
xnetc_a outc_p_a outc_n_a sumc_p_a sumc_n_a vcm vcmx vdd vdd vss network_alpha

* code 0 load
vdrivep_z ind_p_z vcmx dc 0 ac 0.5
vdriven_z ind_n_z vcmx dc 0 ac 0.5 180
vcmdrive_z cmdrive_z 0 dc 0 ac 1
ccmdrive_z cmdrive_z ctly_z 1
xzero ind_p_z ind_n_z retd_p_z retd_n_z outd_p_z outd_n_z ctly_z ctlx_z outc_p_z outc_n_z sumc_p_z sumc_n_z
+ vbp vbpc vbn vbns vbnc vbref vcm vcmx p1 p2 vdd vss loops
xnetd_z outd_p_z outd_n_z retd_p_z retd_n_z vcm vcmx vdd vdd vss network_zero
xnetc_z outc_p_z outc_n_z sumc_p_z sumc_n_z vcm vcmx vdd vdd vss network_zero

* the operating point fails at some corners from a zero start, so the bias nodes start near their levels
.nodeset v(vbp)=0.55 v(vbn)=0.33 v(vbref)=0.33 v(vbns)=0.47 v(vbnc)=0.55 v(vbpc)=0.45
.nodeset v(xbias.core)=0.6 v(xbias.mirror)=0.33 v(xbias.sense)=1.0
* without the output levels the cold ss operating point can latch with both outputs at vdd
.nodeset v(outd_p_a)=0.6 v(outd_n_a)=0.6 v(outc_p_a)=0.6 v(outc_n_a)=0.6 v(outd_p_z)=0.6 v(outd_n_z)=0.6 v(outc_p_z)=0.6 v(outc_n_z)=0.6

* the boosted gates' target, for the check at the operating point
vboost boost_target 0 {boost}

.control
set num_threads=1
option keepopinfo
ac dec 40 10 10e9

* nodes held through 1 GH and the otas' output common mode, at the operating point
* a transient-start fallback leaves them far off (0.9 V and 0.6 V in a forced one), so the margins are
* then withheld and their rows fail
setplot op1
let held = vector(14)
let held[0] = v(xnetd_a.xcfop.xswitch.g) - v(xnetd_a.xcfop.xswitch.bb) - v(boost_target)
let held[1] = v(xnetd_a.xcfon.xswitch.g) - v(xnetd_a.xcfon.xswitch.bb) - v(boost_target)
let held[2] = v(xnetc_a.xcfop.xswitch.g) - v(xnetc_a.xcfop.xswitch.bb) - v(boost_target)
let held[3] = v(xnetc_a.xcfon.xswitch.g) - v(xnetc_a.xcfon.xswitch.bb) - v(boost_target)
let held[4] = v(xalpha.vctld) - v(vbref) - (v(outd_p_a) + v(outd_n_a)) / 2 + v(vcm)
let held[5] = v(ctly_a) - v(vbref) - (v(outc_p_a) + v(outc_n_a)) / 2 + v(vcm)
let held[6] = v(xzero.vctld) - v(vbref) - (v(outd_p_z) + v(outd_n_z)) / 2 + v(vcm)
let held[7] = v(ctly_z) - v(vbref) - (v(outc_p_z) + v(outc_n_z)) / 2 + v(vcm)
let held[8] = v(ctlx_a) - v(ctly_a)
let held[9] = v(ctlx_z) - v(ctly_z)
let held[10] = v(sumc_p_a) - v(vcmx)
let held[11] = v(sumc_n_a) - v(vcmx)
let held[12] = v(sumc_p_z) - v(vcmx)
let held[13] = v(sumc_n_z) - v(vcmx)
let common = vector(4)
let common[0] = (v(outd_p_a) + v(outd_n_a)) / 2 - v(vcm)
let common[1] = (v(outc_p_a) + v(outc_n_a)) / 2 - v(vcm)
let common[2] = (v(outd_p_z) + v(outd_n_z)) / 2 - v(vcm)
let common[3] = (v(outc_p_z) + v(outc_n_z)) / 2 - v(vcm)
let servo_error_mv = floor(1e6 * vecmax(abs(held)) + 0.5) / 1000
let out_cm_error_mv = floor(1e6 * vecmax(abs(common)) + 0.5) / 1000
echo servo_error_mv = $&servo_error_mv
echo out_cm_error_mv = $&out_cm_error_mv
let trusted = (servo_error_mv lt 1) * (out_cm_error_mv lt 50)
set trusted = $&trusted
setplot ac1

* loop gains, positive at dc
let gain_a = (v(outd_p_a) - v(outd_n_a)) / (v(ind_p_a) - v(ind_n_a))
let gain_z = (v(outd_p_z) - v(outd_n_z)) / (v(ind_p_z) - v(ind_n_z))
let loop_a = -(v(retd_p_a) - v(retd_n_a)) / (v(ind_p_a) - v(ind_n_a))
let loop_z = -(v(retd_p_z) - v(retd_n_z)) / (v(ind_p_z) - v(ind_n_z))
let cmloop_a = -v(ctlx_a) / v(ctly_a)
let cmloop_z = -v(ctlx_z) / v(ctly_z)
let gain_a_db = db(gain_a)
let gain_z_db = db(gain_z)
let loop_a_db = db(loop_a)
let loop_z_db = db(loop_z)
let cmloop_a_db = db(cmloop_a)
let cmloop_z_db = db(cmloop_z)
let loop_a_deg = 180 + cph(loop_a) * 180 / pi
let loop_z_deg = 180 + cph(loop_z) * 180 / pi
let cmloop_a_deg = 180 + cph(cmloop_a) * 180 / pi
let cmloop_z_deg = 180 + cph(cmloop_z) * 180 / pi

meas ac gain_a0 find gain_a_db at=10
meas ac gain_z0 find gain_z_db at=10
meas ac ugf_a when loop_a_db=0 fall=1
meas ac ugf_z when loop_z_db=0 fall=1
meas ac pm_a find loop_a_deg when loop_a_db=0 fall=1
meas ac pm_z find loop_z_deg when loop_z_db=0 fall=1
meas ac cmugf_a when cmloop_a_db=0 fall=1
meas ac cmugf_z when cmloop_z_db=0 fall=1
meas ac cmpm_a find cmloop_a_deg when cmloop_a_db=0 fall=1
meas ac cmpm_z find cmloop_z_deg when cmloop_z_db=0 fall=1

let dc_gain = min(gain_a0, gain_z0)
let pm = min(pm_a, pm_z)
let cm_pm = min(cmpm_a, cmpm_z)
let ugf_alpha_mhz = ugf_a / 1e6
let ugf_zero_mhz = ugf_z / 1e6
let cm_ugf_mhz = max(cmugf_a, cmugf_z) / 1e6
if $trusted
  echo dc_gain_db = $&dc_gain
  echo pm_deg = $&pm
  echo cm_pm_deg = $&cm_pm
else
  echo margins withheld because the operating point missed its servo targets or output common mode
end
echo ugf_alpha_mhz = $&ugf_alpha_mhz
echo ugf_zero_mhz = $&ugf_zero_mhz
echo cm_ugf_mhz = $&cm_ugf_mhz
rusage time
.endc
.end
