settling of the second resonator's ota after an input step, phases stretched twofold
.include spice/resonator.spice
.include benches/sequencer_cosim.spice

* a half-rate clock makes 43.75 ns phases, so each transfer reaches its final value before the phase ends
.param fclk=160e6
.param code1=0 code0=1
.param kota=1

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp_source 0 0.85
rrefp refp_source vrefp 50
vrefn refn_source 0 0.35
rrefn refn_source vrefn 50
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 50
vvcmx vcmx_source 0 0.3
rvcmx vcmx_source vcmx 50
ibias vdd ibias 10u
rbiassource vdd ibias 10e6

* the first resonator's output steps by 0.5 V differential once the loop runs
vinp inp_source 0 pwl(0 0.6 400n 0.6 400.1n 0.85)
rinp inp_source inp 50
vinn inn_source 0 pwl(0 0.6 400n 0.6 400.1n 0.35)
rinn inn_source inn 50

* the cosimulated sequencer takes only rising clock edges, so the clock falls over the rest of the
* period: two solver breakpoints per cycle instead of four, with the same 100 ps rising edge
vclk clk_source 0 pwl(0 0 100p {dvdd} {1/fclk} 0) r=0
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 100n 0 100.1n {dvdd})
rrst rst_source rst_n 50
* alpha +0.9 unless the code is set, decisions held low
valpha1 alpha1_source 0 {code1*dvdd}
ralpha1 alpha1_source alpha1 50
valpha0 alpha0_source 0 {code0*dvdd}
ralpha0 alpha0_source alpha0 50
vhold hold_source 0 0
rhold hold_source hold 50
vcmpa cmpa_source 0 0
rcmpa cmpa_source cmpa 50
vcmpb cmpb_source 0 0
rcmpb cmpb_source cmpb 50
xseq dvdd 0 clk rst_n hold alpha1 alpha0 cmpa cmpb
+ ph0 ph1 ph2 ph3 pe cp1 cp2 a1 a2 fv1 fv2 zc ip1 in1 ip2 in2 d1p d1n d2p d2n
+ sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 clr lata latb dout0 dout1 dclk pl0 pl1 pl2 pl3
+ sequencer

xbias ibias vbp vbpc vbn vbns vbnc vbref vdd 0 bias
xdrv vdd 0
+ ph0 ph1 ph2 ph3 pe cp1 cp2 a1 a2 fv1 fv2 zc ip1 in1 ip2 in2 d1p d1n d2p d2n
+ sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 clr pl0 pl1 pl2 pl3
+ b_ph0 b_ph1 b_ph2 b_ph3 b_pe b_cp1 b_cp2 b_a1 b_a2 b_fv1 b_fv2 b_zc
+ b_ip1 b_in1 b_ip2 b_in2 b_d1p b_d1n b_d2p b_d2n
+ b_sp0 b_sp1 b_sp2 b_sp3 b_sn0 b_sn1 b_sn2 b_sn3 b_clr b_pl0 b_pl1 b_pl2 b_pl3
+ b_ph0_b b_ph1_b b_ph2_b b_ph3_b b_a1_b b_a2_b b_zc_b b_d1p_b b_d1n_b b_d2p_b b_d2n_b b_sp0_b b_sp1_b b_sp2_b b_sp3_b b_sn0_b b_sn1_b b_sn2_b b_sn3_b b_pl0_b b_pl1_b b_pl2_b b_pl3_b b_fv1_b b_fv2_b b_clr_b
+ drivers kdrv=2
xr2 vdd 0 inp inn vcm vcm vcm vcmx r2p r2n r2sp r2sn vbp vbpc vbn vbns vbnc vbref
+ b_ph0 b_ph1 b_ph2 b_ph3 b_pe b_cp1 b_cp2 b_a1 b_a2 b_fv1 b_fv2 b_zc
+ b_ip1 b_in1 b_ip2 b_in2 b_d1p b_d1n b_d2p b_d2n
+ b_sp0 b_sp1 b_sp2 b_sp3 b_sn0 b_sn1 b_sn2 b_sn3 b_clr b_pl0 b_pl1 b_pl2 b_pl3
+ b_ph0_b b_ph1_b b_ph2_b b_ph3_b b_a1_b b_a2_b b_zc_b b_d1p_b b_d1n_b b_d2p_b b_d2n_b b_sp0_b b_sp1_b b_sp2_b b_sp3_b b_sn0_b b_sn1_b b_sn2_b b_sn3_b b_pl0_b b_pl1_b b_pl2_b b_pl3_b b_fv1_b b_fv2_b b_clr_b
+ resonator cu=17.5f ksw=1 kota={kota} span=150
xdac2 vdd 0 vcm vcm vrefp vrefn vcm vcmx r2sp r2sn
+ b_ph0 b_ph1 b_ph2 b_ph3 b_pe b_a1 b_a2 b_zc b_ip1 b_in1 b_ip2 b_in2
+ b_d1p b_d1n b_d2p b_d2n b_sp0 b_sp1 b_sp2 b_sp3 b_sn0 b_sn1 b_sn2 b_sn3
+ b_ph0_b b_ph1_b b_ph2_b b_ph3_b b_a1_b b_a2_b b_zc_b b_d1p_b b_d1n_b b_d2p_b b_d2n_b b_sp0_b b_sp1_b b_sp2_b b_sp3_b b_sn0_b b_sn1_b b_sn2_b b_sn3_b
+ branch cu=8.75f ksw=1

* both comparators load the output with their latch clocks held low: in the stretched phases a
* kick would land between the sampling edge and the value the phase is measured against
xcmpa vdd 0 r2p r2n 0 cmpa_q cmpa_n comparator
xcmpb vdd 0 r2p r2n 0 cmpb_q cmpb_n comparator

.save v(clr) v(cp1) v(cp2) v(r2p) v(r2n)
.tran 1n 720n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let clr = v(clr)
let cp1 = v(cp1)
let cp2 = v(cp2)
let r2p = v(r2p)
let r2n = v(r2n)
wrdata settle.dat clr cp1 cp2 r2p r2n
let sim_time_ns = 720
print sim_time_ns
rusage time
.endc
.end
