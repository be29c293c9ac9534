ota_step: first-resonator ota and cmfb settling a cf step in the alpha 0.9 transfer-phase network

.param vcm=0.6 vcmx=0.3 step=0.12
.param unit_side=6.78u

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

* 20 MHz cmfb phases, 21.9 ns high with 3.1 ns gaps, and the summing nodes on vcmx until 5 ns
vp1source p1source 0 pulse(0 {vdd} 3.1n 100p 100p 21.8n 50n)
rp1 p1source p1 50
vp2source p2source 0 pulse(0 {vdd} 28.1n 100p 100p 21.8n 50n)
rp2 p2source p2 50
vclearsource clearsource 0 pulse({vdd} 0 5n 100p 100p 1u 2u)
rclear clearsource clear 50
xclearp sump vcmx clear vdd vss swn_s m=4
xclearn sumn vcmx clear vdd vss swn_s m=4

* ota and cmfb
xota sump sumn vctl vbp vbpc vbn vbns vbnc outp outn vdd vss ota m=4
xcmfb outp outn vcm vbref p1 p2 vctl vdd vss cmfb m=4

* integrating capacitor through its switches
xtgp outp fbp vdd vss vdd vss swtg_l m=4
xtgn outn fbn vdd vss vdd vss swtg_l m=4
xcip fbp plp cap_cmim w={unit_side} l={unit_side} m=40
xcin fbn pln cap_cmim w={unit_side} l={unit_side} m=40
xswp sumn plp vdd vdd vss swn_l m=4
xswn sump pln vdd vdd vss swn_l m=4

* cf injects the step at a p1 edge once the output common mode has settled, calpha and cs stay on vcm
vstepp stepsourcep 0 pulse({vcm} {vcm + step} 403.1n 100p 100p 1u 2u)
rstepp stepsourcep farp 50
vstepn stepsourcen 0 pulse({vcm} {vcm - step} 403.1n 100p 100p 1u 2u)
rstepn stepsourcen farn 50
xcfp sump farp cap_cmim w={unit_side} l={unit_side} m=72
xcfn sumn farn cap_cmim w={unit_side} l={unit_side} m=72
xcap sump vcm cap_cmim w={unit_side} l={unit_side} m=9
xcan sumn vcm cap_cmim w={unit_side} l={unit_side} m=9
xcsp sump vcm cap_cmim w={unit_side} l={unit_side} m=10
xcsn sumn vcm cap_cmim w={unit_side} l={unit_side} m=10

* output load: the other cf sampling and the second resonator
xsfp outp vcmx cap_cmim w={unit_side} l={unit_side} m=72
xsfn outn vcmx cap_cmim w={unit_side} l={unit_side} m=72
xr2p outp vcmx cap_cmim w=17.3u l=17.3u m=1
xr2n outn vcmx cap_cmim w=17.3u l=17.3u m=1

.nodeset v(vbp)=0.55 v(vbn)=0.33 v(vbref)=0.33 v(vbns)=0.47 v(vbnc)=0.55 v(vbpc)=0.45
.nodeset v(xbias.core)=0.6 v(xbias.mirror)=0.33 v(xbias.sense)=1.0

.control
set num_threads=1
tran 50p 460n

* each cmfb phase change kicks the differential output by a few percent, so the final value is taken at the end of the next phase
let out = v(outp) - v(outn)
meas tran out_start find out at=403n
meas tran out_final find out at=450n
meas tran out_20ns find out at=423.1n
meas tran out_10ns find out at=413.1n
let swing = out_final - out_start
let error_20ns_pct = abs(out_20ns - out_final) / abs(swing) * 100
let error_10ns_pct = abs(out_10ns - out_final) / abs(swing) * 100
let settled_swing_v = abs(swing)
meas tran t10 when out=out_start+0.1*(out_final-out_start) cross=1 from=403n
meas tran t90 when out=out_start+0.9*(out_final-out_start) cross=1 from=403n
let slew_v_per_ns = 0.8 * abs(swing) / (t90 - t10) / 1e9
let outcm = (v(outp) + v(outn)) / 2
meas tran outcm_final find outcm at=400n
let outcm_error_mv = abs(outcm_final - 0.6) * 1000
echo step_swing_v = $&settled_swing_v
echo step_error_10ns_pct = $&error_10ns_pct
echo step_error_20ns_pct = $&error_20ns_pct
echo step_slew_v_per_ns = $&slew_v_per_ns
echo step_outcm_error_mv = $&outcm_error_mv
.endc
.end
