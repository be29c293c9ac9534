first resonator at zero input and code 0 with its decisions held, for the charge its switches leave in each state
.include spice/resonator.spice
.include benches/sequencer_cosim.spice

.param fclk=320e6

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* references at the common mode: the held dac then injects nothing and the output is the switches' alone
vrefp refp_source 0 0.6
rrefp refp_source vrefp 50
vrefn refn_source 0 0.6
rrefn refn_source vrefn 50
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 50
vvcmx vcmx_source 0 0.3
rvcmx vcmx_source vcmx 50
ibias vdd ibias 10u
rbiassource vdd ibias 10e6

* inputs at the common mode
vinp inp_source 0 0.6
rinp inp_source inp 50
vinn inn_source 0 0.6
rinn inn_source inn 50

* the cosimulated sequencer takes only rising clock edges, so the clock falls over the rest of the
* period: two solver breakpoints per cycle instead of four, with the same 100 ps rising edge
vclk clk_source 0 pwl(0 0 100p {dvdd} {1/fclk} 0) r=0
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 100n 0 100.1n {dvdd})
rrst rst_source rst_n 50
* code 0, hold, decisions low
vhold hold_source 0 {dvdd}
rhold hold_source hold 50
valpha1 alpha1_source 0 0
ralpha1 alpha1_source alpha1 50
valpha0 alpha0_source 0 0
ralpha0 alpha0_source alpha0 50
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
xr1 vdd 0 inp inn vrefp vrefn vcm vcmx r1p r1n r1sp r1sn vbp vbpc vbn vbns vbnc vbref
+ b_ph0 b_ph1 b_ph2 b_ph3 b_pe b_cp1 b_cp2 b_a1 b_a2 b_fv1 b_fv2 b_zc
+ b_ip1 b_in1 b_ip2 b_in2 b_d1p b_d1n b_d2p b_d2n
+ b_sp0 b_sp1 b_sp2 b_sp3 b_sn0 b_sn1 b_sn2 b_sn3 b_clr b_pl0 b_pl1 b_pl2 b_pl3
+ b_ph0_b b_ph1_b b_ph2_b b_ph3_b b_a1_b b_a2_b b_zc_b b_d1p_b b_d1n_b b_d2p_b b_d2n_b b_sp0_b b_sp1_b b_sp2_b b_sp3_b b_sn0_b b_sn1_b b_sn2_b b_sn3_b b_pl0_b b_pl1_b b_pl2_b b_pl3_b b_fv1_b b_fv2_b b_clr_b
+ resonator cu=70f ksw=4 kota=4

* the second resonator's sampling capacitors load the output, as in the modulator
xload vdd 0 r1p r1n vcm vcm vcm vcmx load_sp load_sn
+ b_ph0 b_ph1 b_ph2 b_ph3 b_pe b_a1 b_a2 b_zc b_ip1 b_in1 b_ip2 b_in2
+ b_d1p b_d1n b_d2p b_d2n b_sp0 b_sp1 b_sp2 b_sp3 b_sn0 b_sn1 b_sn2 b_sn3
+ b_ph0_b b_ph1_b b_ph2_b b_ph3_b b_a1_b b_a2_b b_zc_b b_d1p_b b_d1n_b b_d2p_b b_d2n_b b_sp0_b b_sp1_b b_sp2_b b_sp3_b b_sn0_b b_sn1_b b_sn2_b b_sn3_b
+ branch cu=17.5f ksw=1
vloadp load_sp vcmx 0
vloadn load_sn vcmx 0

.save v(clr) v(pe) v(r1p) v(r1n)
.tran 1n 520n
.control
set num_threads=1
* ngspice drops trtol from 7 to 1 for any A device; the sequencer's bridges need no more than
* the analog default (Design failures, Time step cut sevenfold by the bridges)
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
let clr = v(clr)
let pe = v(pe)
let r1p = v(r1p)
let r1n = v(r1n)
wrdata charge.dat clr pe r1p r1n
let sim_time_ns = 520
print sim_time_ns
rusage time
.endc
.end
