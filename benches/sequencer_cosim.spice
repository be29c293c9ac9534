.subckt sequencer DVDD DVSS CLK RST_N HOLD ALPHA1 ALPHA0 CMPA CMPB
+ PH0 PH1 PH2 PH3 PE CP1 CP2 A1 A2 FV1 FV2 ZC
+ IP1 IN1 IP2 IN2 D1P D1N D2P D2N SP0 SP1 SP2 SP3
+ SN0 SN1 SN2 SN3 CLR LATA LATB DOUT0 DOUT1 DCLK PL0 PL1 PL2 PL3

* pins to logic
asequencer_in [
+ %vd(CLK DVSS) %vd(RST_N DVSS) %vd(HOLD DVSS) %vd(ALPHA1 DVSS)
+ %vd(ALPHA0 DVSS) %vd(CMPA DVSS) %vd(CMPB DVSS) ]
+ [
+ d_clk d_rst_n d_hold d_alpha1 d_alpha0 d_cmpa d_cmpb ] sequencer_adc

asequencer_rtl [
+ d_clk d_rst_n d_hold d_alpha1 d_alpha0 d_cmpa d_cmpb ]
+ [
+ d_ph0 d_ph1 d_ph2 d_ph3 d_pe d_cp1 d_cp2 d_a1 d_a2
+ d_fv1 d_fv2 d_zc d_ip1 d_in1 d_ip2 d_in2 d_d1p d_d1n
+ d_d2p d_d2n d_sp0 d_sp1 d_sp2 d_sp3 d_sn0 d_sn1 d_sn2
+ d_sn3 d_clr d_lata d_latb d_dout0 d_dout1 d_dclk d_pl0 d_pl1 d_pl2 d_pl3 ] sequencer_rtl

* logic to lines
asequencer_out [
+ d_ph0 d_ph1 d_ph2 d_ph3 d_pe d_cp1 d_cp2 d_a1 d_a2
+ d_fv1 d_fv2 d_zc d_ip1 d_in1 d_ip2 d_in2 d_d1p d_d1n
+ d_d2p d_d2n d_sp0 d_sp1 d_sp2 d_sp3 d_sn0 d_sn1 d_sn2
+ d_sn3 d_clr d_lata d_latb d_dout0 d_dout1 d_dclk d_pl0 d_pl1 d_pl2 d_pl3 ]
+ [
+ %vd(PH0 DVSS) %vd(PH1 DVSS) %vd(PH2 DVSS) %vd(PH3 DVSS)
+ %vd(PE DVSS) %vd(CP1 DVSS) %vd(CP2 DVSS) %vd(A1 DVSS)
+ %vd(A2 DVSS) %vd(FV1 DVSS) %vd(FV2 DVSS) %vd(ZC DVSS)
+ %vd(IP1 DVSS) %vd(IN1 DVSS) %vd(IP2 DVSS) %vd(IN2 DVSS)
+ %vd(D1P DVSS) %vd(D1N DVSS) %vd(D2P DVSS) %vd(D2N DVSS)
+ %vd(SP0 DVSS) %vd(SP1 DVSS) %vd(SP2 DVSS) %vd(SP3 DVSS)
+ %vd(SN0 DVSS) %vd(SN1 DVSS) %vd(SN2 DVSS) %vd(SN3 DVSS)
+ %vd(CLR DVSS) %vd(LATA DVSS) %vd(LATB DVSS) %vd(DOUT0 DVSS)
+ %vd(DOUT1 DVSS) %vd(DCLK DVSS) %vd(PL0 DVSS) %vd(PL1 DVSS) %vd(PL2 DVSS) %vd(PL3 DVSS) ] sequencer_dac

.model sequencer_adc adc_bridge (in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1p fall_delay=1p)
* signoff expands $ROOT to the project's root
.model sequencer_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"] delay=10p)
.model sequencer_dac dac_bridge (out_low=0 out_high={dvdd} out_undef={0.5*dvdd} input_load=1f t_rise=100p t_fall=100p)
.ends sequencer
