* tunable if modulator: two resonators, two comparators, bias, reference decoupling and the sequencer

* decoupling, 5 pF per unit
.subckt decap top bottom
x1 top bottom cap_cmim w=57u l=57u
.ends

.subckt modulator VDD VSS DVDD DVSS INP INN VREFP VREFN VCM VCMX IBIAS
+ CLK RST_N HOLD ALPHA1 ALPHA0 DOUT1 DOUT0 DCLK

* references
xdrp1 VREFP VSS decap
xdrp2 VREFP VSS decap
xdrp3 VREFP VSS decap
xdrp4 VREFP VSS decap
xdrn1 VREFN VSS decap
xdrn2 VREFN VSS decap
xdrn3 VREFN VSS decap
xdrn4 VREFN VSS decap
xdcm1 VCM VSS decap
xdcm2 VCM VSS decap
xdcx1 VCMX VSS decap
xdcx2 VCMX VSS decap

xbias IBIAS vbp vbpc vbn vbns vbnc vbref VDD VSS bias

* sequencer and its lines
xseq DVDD DVSS CLK RST_N HOLD ALPHA1 ALPHA0 cmpa cmpb
+ ph0 ph1 ph2 ph3 pe cp1 cp2 a1 a2 fv1 fv2 zc ip1 in1 ip2 in2 d1p d1n d2p d2n
+ sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 clr lata latb dout0_q dout1_q dclk_q pl0 pl1 pl2 pl3
+ sequencer

xout0 DOUT0 dout0_q DVDD DVSS sg13g2_buf_4
xout1 DOUT1 dout1_q DVDD DVSS sg13g2_buf_4
xoutc DCLK dclk_q DVDD DVSS sg13g2_buf_4

* one driver set serves both resonators
xdrv VDD VSS
+ ph0 ph1 ph2 ph3 pe cp1 cp2 a1 a2 fv1 fv2 zc ip1 in1 ip2 in2 d1p d1n d2p d2n
+ sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 clr pl0 pl1 pl2 pl3
+ b_ph0 b_ph1 b_ph2 b_ph3 b_pe b_cp1 b_cp2 b_a1 b_a2 b_fv1 b_fv2 b_zc
+ b_ip1 b_in1 b_ip2 b_in2 b_d1p b_d1n b_d2p b_d2n
+ b_sp0 b_sp1 b_sp2 b_sp3 b_sn0 b_sn1 b_sn2 b_sn3 b_clr b_pl0 b_pl1 b_pl2 b_pl3
+ b_ph0_b b_ph1_b b_ph2_b b_ph3_b b_a1_b b_a2_b b_zc_b b_d1p_b b_d1n_b b_d2p_b b_d2n_b b_sp0_b b_sp1_b b_sp2_b b_sp3_b b_sn0_b b_sn1_b b_sn2_b b_sn3_b b_pl0_b b_pl1_b b_pl2_b b_pl3_b b_fv1_b b_fv2_b b_clr_b
+ drivers kdrv=2

* first resonator: 70 fF units, input and dac share each sampling capacitor
xr1 VDD VSS INP INN VREFP VREFN VCM VCMX r1p r1n r1sp r1sn vbp vbpc vbn vbns vbnc vbref
+ b_ph0 b_ph1 b_ph2 b_ph3 b_pe b_cp1 b_cp2 b_a1 b_a2 b_fv1 b_fv2 b_zc
+ b_ip1 b_in1 b_ip2 b_in2 b_d1p b_d1n b_d2p b_d2n
+ b_sp0 b_sp1 b_sp2 b_sp3 b_sn0 b_sn1 b_sn2 b_sn3 b_clr b_pl0 b_pl1 b_pl2 b_pl3
+ b_ph0_b b_ph1_b b_ph2_b b_ph3_b b_a1_b b_a2_b b_zc_b b_d1p_b b_d1n_b b_d2p_b b_d2n_b b_sp0_b b_sp1_b b_sp2_b b_sp3_b b_sn0_b b_sn1_b b_sn2_b b_sn3_b b_pl0_b b_pl1_b b_pl2_b b_pl3_b b_fv1_b b_fv2_b b_clr_b
+ resonator cu=70f ksw=4 kota=4

* second resonator: quarter units and current, input c1 = 0.25, its own dac on half units (a2 = 0.125)
xr2 VDD VSS r1p r1n VCM VCM VCM VCMX r2p r2n r2sp r2sn vbp vbpc vbn vbns vbnc vbref
+ b_ph0 b_ph1 b_ph2 b_ph3 b_pe b_cp1 b_cp2 b_a1 b_a2 b_fv1 b_fv2 b_zc
+ b_ip1 b_in1 b_ip2 b_in2 b_d1p b_d1n b_d2p b_d2n
+ b_sp0 b_sp1 b_sp2 b_sp3 b_sn0 b_sn1 b_sn2 b_sn3 b_clr b_pl0 b_pl1 b_pl2 b_pl3
+ b_ph0_b b_ph1_b b_ph2_b b_ph3_b b_a1_b b_a2_b b_zc_b b_d1p_b b_d1n_b b_d2p_b b_d2n_b b_sp0_b b_sp1_b b_sp2_b b_sp3_b b_sn0_b b_sn1_b b_sn2_b b_sn3_b b_pl0_b b_pl1_b b_pl2_b b_pl3_b b_fv1_b b_fv2_b b_clr_b
+ resonator cu=17.5f ksw=1 kota=1 span=150
xdac2 VDD VSS VCM VCM VREFP VREFN VCM VCMX r2sp r2sn
+ b_ph0 b_ph1 b_ph2 b_ph3 b_pe b_a1 b_a2 b_zc b_ip1 b_in1 b_ip2 b_in2
+ b_d1p b_d1n b_d2p b_d2n b_sp0 b_sp1 b_sp2 b_sp3 b_sn0 b_sn1 b_sn2 b_sn3
+ b_ph0_b b_ph1_b b_ph2_b b_ph3_b b_a1_b b_a2_b b_zc_b b_d1p_b b_d1n_b b_d2p_b b_d2n_b b_sp0_b b_sp1_b b_sp2_b b_sp3_b b_sn0_b b_sn1_b b_sn2_b b_sn3_b
+ branch cu=8.75f ksw=1

* quantizer: a decides late in p1, b late in p2
xlata lata_drv lata VDD VSS sg13g2_buf_2
xlatb latb_drv latb VDD VSS sg13g2_buf_2
xcmpa VDD VSS r2p r2n lata_drv cmpa cmpa_n comparator
xcmpb VDD VSS r2p r2n latb_drv cmpb cmpb_n comparator
.ends
