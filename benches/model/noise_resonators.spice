noise spectra of the first resonator held in its first switch state, 1 kHz to 100 GHz

* .noise is refused under klu, which the corner header selects; this later option wins
.option sparse

* each noise analysis finds its own operating point. Source stepping alone is the fastest, but with
* the bootstrapped Cf switches it fails at ss, -40 C and the transient fallback latches the outputs
* at 1.05 V, so the first try and gmin stepping are kept. The capacitors that hold between open
* switches float, and cold their leakage is too small for any method to converge, so every node
* also gets 1 Tohm to ground (rshunt, which .noise treats as noiseless)
.option rshunt=1e12

* the held loop has a second solution with the outputs near 0.9 V, which five of eight mismatch
* samples found without these
.nodeset v(r1p)={vcm} v(r1n)={vcm} v(r1sp)={vcmx} v(r1sn)={vcmx}

.param vcm=0.6 vcmx=0.3

* supplies, references and input
vsupply vdd 0 {vdd}
vcmsource cm_source 0 {vcm}
rcm cm_source vcm 50
vcmxsource cmx_source 0 {vcmx}
rcmx cmx_source vcmx 50
vrefpsource refp_source 0 0.85
rrefp refp_source vrefp 50
vrefnsource refn_source 0 0.35
rrefn refn_source vrefn 50
ibias vdd ibias 10u
rbiassource vdd ibias 10e6
vinp inp_source 0 dc {vcm} ac 1
rinp inp_source inp 50
vinn inn_source 0 dc {vcm}
rinn inn_source inn 50

* on-chip decoupling, as in the modulator
xdrp vrefp 0 cap_cmim w=57u l=57u m=4
xdrn vrefn 0 cap_cmim w=57u l=57u m=4
xdcm vcm 0 cap_cmim w=57u l=57u m=2
xdcx vcmx 0 cap_cmim w=57u l=57u m=2

xbias ibias vbp vbpc vbn vbns vbnc vbref vdd 0 bias

* state 0 with both decisions high; the lines that differ between alpha +0.9 and code 0 follow
* valpha, which the control section sets to 0 for code 0
valpha alpha_on 0 {vdd}
vph0 ph0 0 {vdd}
vph1 ph1 0 0
vph2 ph2 0 0
vph3 ph3 0 0
vpe pe 0 {vdd}
vcp1 cp1 0 {vdd}
vcp2 cp2 0 0
ea1 a1 0 alpha_on 0 1
va2 a2 0 0
vfv1 fv1 0 0
vfv2 fv2 0 {vdd}
ezc zc 0 vdd alpha_on 1
vip1 ip1 0 0
vin1 in1 0 0
eip2 ip2 0 alpha_on 0 1
vin2 in2 0 0
vd1p d1p 0 0
vd1n d1n 0 0
ed2p d2p 0 alpha_on 0 1
vd2n d2n 0 0
vsp0 sp0 0 0
vsp1 sp1 0 0
vsp2 sp2 0 {vdd}
vsp3 sp3 0 0
vsn0 sn0 0 0
vsn1 sn1 0 0
vsn2 sn2 0 0
vsn3 sn3 0 0
vclr clr 0 0
vpl0 pl0 0 {vdd}
vpl1 pl1 0 0
vpl2 pl2 0 0
vpl3 pl3 0 0

* complements
eph0_b ph0_b 0 vdd ph0 1
eph1_b ph1_b 0 vdd ph1 1
eph2_b ph2_b 0 vdd ph2 1
eph3_b ph3_b 0 vdd ph3 1
ea1_b a1_b 0 vdd a1 1
ea2_b a2_b 0 vdd a2 1
ezc_b zc_b 0 vdd zc 1
ed1p_b d1p_b 0 vdd d1p 1
ed1n_b d1n_b 0 vdd d1n 1
ed2p_b d2p_b 0 vdd d2p 1
ed2n_b d2n_b 0 vdd d2n 1
esp0_b sp0_b 0 vdd sp0 1
esp1_b sp1_b 0 vdd sp1 1
esp2_b sp2_b 0 vdd sp2 1
esp3_b sp3_b 0 vdd sp3 1
esn0_b sn0_b 0 vdd sn0 1
esn1_b sn1_b 0 vdd sn1 1
esn2_b sn2_b 0 vdd sn2 1
esn3_b sn3_b 0 vdd sn3 1
epl0_b pl0_b 0 vdd pl0 1
epl1_b pl1_b 0 vdd pl1 1
epl2_b pl2_b 0 vdd pl2 1
epl3_b pl3_b 0 vdd pl3 1
efv1_b fv1_b 0 vdd fv1 1
efv2_b fv2_b 0 vdd fv2 1
eclr_b clr_b 0 vdd clr 1

* first resonator; the second resonator's sampling capacitors load its output, as in the modulator,
* with their summing plates on vcmx
xr1 vdd 0 inp inn vrefp vrefn vcm vcmx r1p r1n r1sp r1sn vbp vbpc vbn vbns vbnc vbref
+ ph0 ph1 ph2 ph3 pe cp1 cp2 a1 a2 fv1 fv2 zc ip1 in1 ip2 in2 d1p d1n d2p d2n
+ sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 clr pl0 pl1 pl2 pl3
+ ph0_b ph1_b ph2_b ph3_b a1_b a2_b zc_b d1p_b d1n_b d2p_b d2n_b sp0_b sp1_b sp2_b sp3_b sn0_b sn1_b sn2_b sn3_b pl0_b pl1_b pl2_b pl3_b fv1_b fv2_b clr_b
+ resonator cu=70f ksw=4 kota=4
xload vdd 0 r1p r1n vcm vcm vcm vcmx load_sp load_sn
+ ph0 ph1 ph2 ph3 pe a1 a2 zc ip1 in1 ip2 in2 d1p d1n d2p d2n sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3
+ ph0_b ph1_b ph2_b ph3_b a1_b a2_b zc_b d1p_b d1n_b d2p_b d2n_b sp0_b sp1_b sp2_b sp3_b sn0_b sn1_b sn2_b sn3_b
+ branch cu=17.5f ksw=1
vloadp load_sp vcmx 0
vloadn load_sn vcmx 0

* dc servos, open above a few hertz: each summing node follows its output at unity gain, which
* stands in for the charge that the clear phase leaves, and the cmfb control gate takes the level
* that its sensing capacitors hold in steady state
bsump sump_servo 0 v = v(vcmx) + v(r1p) - v(vcm)
lsump sump_servo r1sp 1e9
bsumn sumn_servo 0 v = v(vcmx) + v(r1n) - v(vcm)
lsumn sumn_servo r1sn 1e9
bctl ctl_servo 0 v = v(vbref) + (v(r1p) + v(r1n))/2 - v(vcm)
lctl ctl_servo xr1.vctl 1e9

* cf's bootstrapped switches: the boost capacitor is open at dc, so a source through 1 GH holds
* each gate at its bottom plate plus the boost that the switch bench reads (as in ota_ac), scaled by
* its line; left free, an on switch's gate rests near VDD, a threshold under its boosted level
.param boost_ratio = {cap_carea > 1.6e-15 ? 0.8195 : (cap_carea < 1.4e-15 ? 0.7750 : 0.7998)}
bboost_f1p_o boost_f1p_o 0 v = v(xr1.xf1p_o.bb) + {boost_ratio} * v(a1)
lboost_f1p_o boost_f1p_o xr1.xf1p_o.g 1e9
bboost_f1n_o boost_f1n_o 0 v = v(xr1.xf1n_o.bb) + {boost_ratio} * v(a1)
lboost_f1n_o boost_f1n_o xr1.xf1n_o.g 1e9
bboost_f2p_o boost_f2p_o 0 v = v(xr1.xf2p_o.bb) + {boost_ratio} * v(a2)
lboost_f2p_o boost_f2p_o xr1.xf2p_o.g 1e9
bboost_f2n_o boost_f2n_o 0 v = v(xr1.xf2n_o.bb) + {boost_ratio} * v(a2)
lboost_f2n_o boost_f2n_o xr1.xf2n_o.g 1e9
bboost_f1p_vcm boost_f1p_vcm 0 v = v(xr1.xf1p_vcm.bb) + {boost_ratio} * v(fv1)
lboost_f1p_vcm boost_f1p_vcm xr1.xf1p_vcm.g 1e9
bboost_f1n_vcm boost_f1n_vcm 0 v = v(xr1.xf1n_vcm.bb) + {boost_ratio} * v(fv1)
lboost_f1n_vcm boost_f1n_vcm xr1.xf1n_vcm.g 1e9
bboost_f2p_vcm boost_f2p_vcm 0 v = v(xr1.xf2p_vcm.bb) + {boost_ratio} * v(fv2)
lboost_f2p_vcm boost_f2p_vcm xr1.xf2p_vcm.g 1e9
bboost_f2n_vcm boost_f2n_vcm 0 v = v(xr1.xf2n_vcm.bb) + {boost_ratio} * v(fv2)
lboost_f2n_vcm boost_f2n_vcm xr1.xf2n_vcm.g 1e9

* probes across the core of each group pair (cap_cmim's node 1, inside its series resistor, so that
* the resistor's noise up to a terahertz is not read as charge): sampling cs0 and calpha1,
* output-sampling cf1, integrating ca1 and ca2
ecsp csp 0 xr1.xin.xs0p.xc.1 xr1.xin.s0pi 1
ecsn csn 0 xr1.xin.xs0n.xc.1 xr1.xin.s0ni 1
ecalphap calphap 0 xr1.xin.xg1p.xc.1 xr1.xin.g1pi 1
ecalphan calphan 0 xr1.xin.xg1n.xc.1 xr1.xin.g1ni 1
ecfp cfp 0 xr1.xf1p.xc.1 xr1.f1pi 1
ecfn cfn 0 xr1.xf1n.xc.1 xr1.f1ni 1
ecip cip 0 xr1.xca1.xc.1 xr1.ca1o 1
ecin cin 0 xr1.xca2.xc.1 xr1.ca2o 1
eotap otap 0 r1p 0 1
eotan otan 0 r1n 0 1


.control
set num_threads=1
set filetype=binary

* operating point: a cold start can latch with both outputs near the supply
op
let output_cm = (v(r1p) + v(r1n)) / 2
let output_diff = v(r1p) - v(r1n)
let summing_cm = (v(r1sp) + v(r1sn)) / 2
echo "output_cm_v = $&output_cm"
echo "output_diff_v = $&output_diff"
echo "summing_cm_v = $&summing_cm"
destroy all

* alpha +0.9; each spectrum is written and its plots destroyed, because ngspice slows as plots pile up
foreach probe cs calpha cf ci ota
  noise v({$probe}p, {$probe}n) vinp dec 10 1k 100g
  let total = onoise_total
  echo "{$probe}_alpha_from_1khz_v = $&total"
  setplot previous
  write noise_{$probe}_alpha.raw frequency onoise_spectrum
  destroy all
end

* code 0: both alpha paths open, their plates on vcm and vcmx
alter valpha dc=0
foreach probe ci ota
  noise v({$probe}p, {$probe}n) vinp dec 10 1k 100g
  let total = onoise_total
  echo "{$probe}_zero_from_1khz_v = $&total"
  setplot previous
  write noise_{$probe}_zero.raw frequency onoise_spectrum
  destroy all
end
rusage time
.endc
.end
