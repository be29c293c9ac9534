* tunable double-sampled resonator: capacitor array, switches, phase drivers, ota and cmfb

* n units of cu as one cap_cmim of exactly their capacitance; side from 1.5 fF/um2 plus 40 aF/um of
* perimeter. The kit's mismatch is 1 %/sqrt(area) per instance, so the group draws the sigma of n units.
.subckt cgroup top bottom cu=70f n=1
xc top bottom cap_cmim w={(-0.16+sqrt(0.0256+6*n*cu*1e15))/3*1e-6} l={(-0.16+sqrt(0.0256+6*n*cu*1e15))/3*1e-6}
.ends

* phase drivers: one kit buffer per line, and for each line that drives transmission gates a kit
* inverter on the buffered line for the p gates, sized for the p gate area it carries
.subckt drivers VDD VSS
+ ph0 ph1 ph2 ph3 pe cp1 cp2 a1 a2 fv1 fv2 zc ip1 in1 ip2 in2 d1p d1n d2p d2n
+ sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 clr pl0 pl1 pl2 pl3
+ ph0_drv ph1_drv ph2_drv ph3_drv pe_drv cp1_drv cp2_drv a1_drv a2_drv fv1_drv fv2_drv zc_drv
+ ip1_drv in1_drv ip2_drv in2_drv d1p_drv d1n_drv d2p_drv d2n_drv
+ sp0_drv sp1_drv sp2_drv sp3_drv sn0_drv sn1_drv sn2_drv sn3_drv clr_drv
+ pl0_drv pl1_drv pl2_drv pl3_drv
+ ph0_drv_b ph1_drv_b ph2_drv_b ph3_drv_b a1_drv_b a2_drv_b zc_drv_b
+ d1p_drv_b d1n_drv_b d2p_drv_b d2n_drv_b sp0_drv_b sp1_drv_b sp2_drv_b sp3_drv_b
+ sn0_drv_b sn1_drv_b sn2_drv_b sn3_drv_b pl0_drv_b pl1_drv_b pl2_drv_b pl3_drv_b
+ fv1_drv_b fv2_drv_b clr_drv_b
+ kdrv=1
xph0 ph0_drv ph0 VDD VSS sg13g2_buf_4 m={kdrv}
xph1 ph1_drv ph1 VDD VSS sg13g2_buf_4 m={kdrv}
xph2 ph2_drv ph2 VDD VSS sg13g2_buf_4 m={kdrv}
xph3 ph3_drv ph3 VDD VSS sg13g2_buf_4 m={kdrv}
xpe pe_drv pe VDD VSS sg13g2_buf_4 m={kdrv}
xcp1 cp1_drv cp1 VDD VSS sg13g2_buf_2 m={kdrv}
xcp2 cp2_drv cp2 VDD VSS sg13g2_buf_2 m={kdrv}
xa1 a1_drv a1 VDD VSS sg13g2_buf_4 m={kdrv}
xa2 a2_drv a2 VDD VSS sg13g2_buf_4 m={kdrv}
xfv1 fv1_drv fv1 VDD VSS sg13g2_buf_4 m={kdrv}
xfv2 fv2_drv fv2 VDD VSS sg13g2_buf_4 m={kdrv}
xzc zc_drv zc VDD VSS sg13g2_buf_4 m={kdrv}
xip1 ip1_drv ip1 VDD VSS sg13g2_buf_2 m={kdrv}
xin1 in1_drv in1 VDD VSS sg13g2_buf_2 m={kdrv}
xip2 ip2_drv ip2 VDD VSS sg13g2_buf_2 m={kdrv}
xin2 in2_drv in2 VDD VSS sg13g2_buf_2 m={kdrv}
xd1p d1p_drv d1p VDD VSS sg13g2_buf_4 m={kdrv}
xd1n d1n_drv d1n VDD VSS sg13g2_buf_4 m={kdrv}
xd2p d2p_drv d2p VDD VSS sg13g2_buf_4 m={kdrv}
xd2n d2n_drv d2n VDD VSS sg13g2_buf_4 m={kdrv}
xsp0 sp0_drv sp0 VDD VSS sg13g2_buf_4 m={kdrv}
xsp1 sp1_drv sp1 VDD VSS sg13g2_buf_4 m={kdrv}
xsp2 sp2_drv sp2 VDD VSS sg13g2_buf_4 m={kdrv}
xsp3 sp3_drv sp3 VDD VSS sg13g2_buf_4 m={kdrv}
xsn0 sn0_drv sn0 VDD VSS sg13g2_buf_4 m={kdrv}
xsn1 sn1_drv sn1 VDD VSS sg13g2_buf_4 m={kdrv}
xsn2 sn2_drv sn2 VDD VSS sg13g2_buf_4 m={kdrv}
xsn3 sn3_drv sn3 VDD VSS sg13g2_buf_4 m={kdrv}
xclr clr_drv clr VDD VSS sg13g2_buf_4 m={kdrv}
xpl0 pl0_drv pl0 VDD VSS sg13g2_buf_4 m={kdrv}
xpl1 pl1_drv pl1 VDD VSS sg13g2_buf_4 m={kdrv}
xpl2 pl2_drv pl2 VDD VSS sg13g2_buf_4 m={kdrv}
xpl3 pl3_drv pl3 VDD VSS sg13g2_buf_4 m={kdrv}

* complements; inv_16 where the line carries swtg_l p gates (108 to 144 um2 at m=4 plus R2), inv_8 for
* twelve swtg_s (36 um2)
xph0_b ph0_drv_b ph0_drv VDD VSS sg13g2_inv_8 m={kdrv}
xph1_b ph1_drv_b ph1_drv VDD VSS sg13g2_inv_8 m={kdrv}
xph2_b ph2_drv_b ph2_drv VDD VSS sg13g2_inv_8 m={kdrv}
xph3_b ph3_drv_b ph3_drv VDD VSS sg13g2_inv_8 m={kdrv}
xa1_b a1_drv_b a1_drv VDD VSS sg13g2_inv_16 m={kdrv}
xa2_b a2_drv_b a2_drv VDD VSS sg13g2_inv_16 m={kdrv}
xzc_b zc_drv_b zc_drv VDD VSS sg13g2_inv_16 m={kdrv}
xd1p_b d1p_drv_b d1p_drv VDD VSS sg13g2_inv_8 m={kdrv}
xd1n_b d1n_drv_b d1n_drv VDD VSS sg13g2_inv_8 m={kdrv}
xd2p_b d2p_drv_b d2p_drv VDD VSS sg13g2_inv_8 m={kdrv}
xd2n_b d2n_drv_b d2n_drv VDD VSS sg13g2_inv_8 m={kdrv}
xsp0_b sp0_drv_b sp0_drv VDD VSS sg13g2_inv_8 m={kdrv}
xsp1_b sp1_drv_b sp1_drv VDD VSS sg13g2_inv_8 m={kdrv}
xsp2_b sp2_drv_b sp2_drv VDD VSS sg13g2_inv_8 m={kdrv}
xsp3_b sp3_drv_b sp3_drv VDD VSS sg13g2_inv_8 m={kdrv}
xsn0_b sn0_drv_b sn0_drv VDD VSS sg13g2_inv_8 m={kdrv}
xsn1_b sn1_drv_b sn1_drv VDD VSS sg13g2_inv_8 m={kdrv}
xsn2_b sn2_drv_b sn2_drv VDD VSS sg13g2_inv_8 m={kdrv}
xsn3_b sn3_drv_b sn3_drv VDD VSS sg13g2_inv_8 m={kdrv}
xpl0_b pl0_drv_b pl0_drv VDD VSS sg13g2_inv_16 m={kdrv}
xpl1_b pl1_drv_b pl1_drv VDD VSS sg13g2_inv_16 m={kdrv}
xpl2_b pl2_drv_b pl2_drv VDD VSS sg13g2_inv_16 m={kdrv}
xpl3_b pl3_drv_b pl3_drv VDD VSS sg13g2_inv_16 m={kdrv}
xfv1_b fv1_drv_b fv1_drv VDD VSS sg13g2_inv_16 m={kdrv}
xfv2_b fv2_drv_b fv2_drv VDD VSS sg13g2_inv_16 m={kdrv}
xclr_b clr_drv_b clr_drv VDD VSS sg13g2_inv_8 m={kdrv}

.ends

* input paths: calpha (alpha b1 Ci, one phase) and cs (b1 Ci, two phases), both halves
* each samples x against the bottom-plate node bx and injects x - reference by the held decision
.subckt branch VDD VSS XP XN RP RN VCM VCMX SP SN
+ ph0 ph1 ph2 ph3 pe a1 a2 zc ip1 in1 ip2 in2 d1p d1n d2p d2n
+ sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3
+ ph0_b ph1_b ph2_b ph3_b a1_b a2_b zc_b d1p_b d1n_b d2p_b d2n_b sp0_b sp1_b sp2_b sp3_b sn0_b sn1_b sn2_b sn3_b
+ cu=70f ksw=4

* bottom-plate sampling, one switch per sampled signal for both banks
xbxp bxp VCMX pe VDD VSS swn_l m={ksw}
xbxn bxn VCMX pe VDD VSS swn_l m={ksw}

* calpha, sampled in p1, injected in p2
xg1p g1pt g1pi cgroup cu={cu} n=9
xg1p_x g1pi XP a1 a1_b VDD VSS swtg_s m={ksw}
xg1p_rp g1pi RP d1p d1p_b VDD VSS swtg_s m={ksw}
xg1p_rn g1pi RN d1n d1n_b VDD VSS swtg_s m={ksw}
xg1p_vcm g1pi VCM zc zc_b VDD VSS swtg_s m={ksw}
xg1p_bx g1pt bxp a1 VDD VSS swn_s m={ksw}
xg1p_vcmx g1pt VCMX zc VDD VSS swn_s m={ksw}
xg1p_sp g1pt SP ip1 VDD VSS swn_s m={ksw}
xg1p_sn g1pt SN in1 VDD VSS swn_s m={ksw}

xg1n g1nt g1ni cgroup cu={cu} n=9
xg1n_x g1ni XN a1 a1_b VDD VSS swtg_s m={ksw}
xg1n_rp g1ni RN d1p d1p_b VDD VSS swtg_s m={ksw}
xg1n_rn g1ni RP d1n d1n_b VDD VSS swtg_s m={ksw}
xg1n_vcm g1ni VCM zc zc_b VDD VSS swtg_s m={ksw}
xg1n_bx g1nt bxn a1 VDD VSS swn_s m={ksw}
xg1n_vcmx g1nt VCMX zc VDD VSS swn_s m={ksw}
xg1n_sn g1nt SN ip1 VDD VSS swn_s m={ksw}
xg1n_sp g1nt SP in1 VDD VSS swn_s m={ksw}

* calpha, sampled in p2, injected in p1
xg2p g2pt g2pi cgroup cu={cu} n=9
xg2p_x g2pi XP a2 a2_b VDD VSS swtg_s m={ksw}
xg2p_rp g2pi RP d2p d2p_b VDD VSS swtg_s m={ksw}
xg2p_rn g2pi RN d2n d2n_b VDD VSS swtg_s m={ksw}
xg2p_vcm g2pi VCM zc zc_b VDD VSS swtg_s m={ksw}
xg2p_bx g2pt bxp a2 VDD VSS swn_s m={ksw}
xg2p_vcmx g2pt VCMX zc VDD VSS swn_s m={ksw}
xg2p_sp g2pt SP ip2 VDD VSS swn_s m={ksw}
xg2p_sn g2pt SN in2 VDD VSS swn_s m={ksw}

xg2n g2nt g2ni cgroup cu={cu} n=9
xg2n_x g2ni XN a2 a2_b VDD VSS swtg_s m={ksw}
xg2n_rp g2ni RN d2p d2p_b VDD VSS swtg_s m={ksw}
xg2n_rn g2ni RP d2n d2n_b VDD VSS swtg_s m={ksw}
xg2n_vcm g2ni VCM zc zc_b VDD VSS swtg_s m={ksw}
xg2n_bx g2nt bxn a2 VDD VSS swn_s m={ksw}
xg2n_vcmx g2nt VCMX zc VDD VSS swn_s m={ksw}
xg2n_sn g2nt SN ip2 VDD VSS swn_s m={ksw}
xg2n_sp g2nt SP in2 VDD VSS swn_s m={ksw}

* cs k: sampled in state k, held in k+1, injected into the other half in k+2
xs0p s0pt s0pi cgroup cu={cu} n=10
xs0p_x s0pi XP ph0 ph0_b VDD VSS swtg_s m={ksw}
xs0p_rp s0pi RP sp0 sp0_b VDD VSS swtg_s m={ksw}
xs0p_rn s0pi RN sn0 sn0_b VDD VSS swtg_s m={ksw}
xs0p_bx s0pt bxp ph0 VDD VSS swn_s m={ksw}
xs0p_s s0pt SN ph2 VDD VSS swn_s m={ksw}
xs0n s0nt s0ni cgroup cu={cu} n=10
xs0n_x s0ni XN ph0 ph0_b VDD VSS swtg_s m={ksw}
xs0n_rp s0ni RN sp0 sp0_b VDD VSS swtg_s m={ksw}
xs0n_rn s0ni RP sn0 sn0_b VDD VSS swtg_s m={ksw}
xs0n_bx s0nt bxn ph0 VDD VSS swn_s m={ksw}
xs0n_s s0nt SP ph2 VDD VSS swn_s m={ksw}

xs1p s1pt s1pi cgroup cu={cu} n=10
xs1p_x s1pi XP ph1 ph1_b VDD VSS swtg_s m={ksw}
xs1p_rp s1pi RP sp1 sp1_b VDD VSS swtg_s m={ksw}
xs1p_rn s1pi RN sn1 sn1_b VDD VSS swtg_s m={ksw}
xs1p_bx s1pt bxp ph1 VDD VSS swn_s m={ksw}
xs1p_s s1pt SN ph3 VDD VSS swn_s m={ksw}
xs1n s1nt s1ni cgroup cu={cu} n=10
xs1n_x s1ni XN ph1 ph1_b VDD VSS swtg_s m={ksw}
xs1n_rp s1ni RN sp1 sp1_b VDD VSS swtg_s m={ksw}
xs1n_rn s1ni RP sn1 sn1_b VDD VSS swtg_s m={ksw}
xs1n_bx s1nt bxn ph1 VDD VSS swn_s m={ksw}
xs1n_s s1nt SP ph3 VDD VSS swn_s m={ksw}

xs2p s2pt s2pi cgroup cu={cu} n=10
xs2p_x s2pi XP ph2 ph2_b VDD VSS swtg_s m={ksw}
xs2p_rp s2pi RP sp2 sp2_b VDD VSS swtg_s m={ksw}
xs2p_rn s2pi RN sn2 sn2_b VDD VSS swtg_s m={ksw}
xs2p_bx s2pt bxp ph2 VDD VSS swn_s m={ksw}
xs2p_s s2pt SN ph0 VDD VSS swn_s m={ksw}
xs2n s2nt s2ni cgroup cu={cu} n=10
xs2n_x s2ni XN ph2 ph2_b VDD VSS swtg_s m={ksw}
xs2n_rp s2ni RN sp2 sp2_b VDD VSS swtg_s m={ksw}
xs2n_rn s2ni RP sn2 sn2_b VDD VSS swtg_s m={ksw}
xs2n_bx s2nt bxn ph2 VDD VSS swn_s m={ksw}
xs2n_s s2nt SP ph0 VDD VSS swn_s m={ksw}

xs3p s3pt s3pi cgroup cu={cu} n=10
xs3p_x s3pi XP ph3 ph3_b VDD VSS swtg_s m={ksw}
xs3p_rp s3pi RP sp3 sp3_b VDD VSS swtg_s m={ksw}
xs3p_rn s3pi RN sn3 sn3_b VDD VSS swtg_s m={ksw}
xs3p_bx s3pt bxp ph3 VDD VSS swn_s m={ksw}
xs3p_s s3pt SN ph1 VDD VSS swn_s m={ksw}
xs3n s3nt s3ni cgroup cu={cu} n=10
xs3n_x s3ni XN ph3 ph3_b VDD VSS swtg_s m={ksw}
xs3n_rp s3ni RN sp3 sp3_b VDD VSS swtg_s m={ksw}
xs3n_rn s3ni RP sn3 sn3_b VDD VSS swtg_s m={ksw}
xs3n_bx s3nt bxn ph3 VDD VSS swn_s m={ksw}
xs3n_s s3nt SP ph1 VDD VSS swn_s m={ksw}
.ends

* resonator core: ota, cmfb, integrating capacitors, cf paths, clear, one input branch
* SP is the summing node of the OP output (ota inverting input), SN that of ON
.subckt resonator VDD VSS XP XN RP RN VCM VCMX OP ON SP SN
+ VBP VBPC VBN VBNS VBNC VBREF
+ ph0 ph1 ph2 ph3 pe cp1 cp2 a1 a2 fv1 fv2 zc ip1 in1 ip2 in2 d1p d1n d2p d2n
+ sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 clr pl0 pl1 pl2 pl3
+ ph0_b ph1_b ph2_b ph3_b a1_b a2_b zc_b d1p_b d1n_b d2p_b d2n_b sp0_b sp1_b sp2_b sp3_b sn0_b sn1_b sn2_b sn3_b pl0_b pl1_b pl2_b pl3_b fv1_b fv2_b clr_b
+ cu=70f ksw=4 kota=4 trim=0.0045 span=300

* ca serves p1 and cb p2; each moves to the other half on alternate uses, which gives -v[n-2]
* the output plate opens one state after the summing plate, so its charge injection lands on a
* capacitor whose summing plate is already isolated and cannot change the stored state
xca1 ca1t ca1o cgroup cu={cu} n=40
xca1_sp ca1t SP ph0 VDD VSS swn_l m={ksw}
xca1_op ca1o OP pl0 pl0_b VDD VSS swtg_l m={ksw}
xca1_sn ca1t SN ph2 VDD VSS swn_l m={ksw}
xca1_on ca1o ON pl2 pl2_b VDD VSS swtg_l m={ksw}
xca2 ca2t ca2o cgroup cu={cu} n=40
xca2_sn ca2t SN ph0 VDD VSS swn_l m={ksw}
xca2_on ca2o ON pl0 pl0_b VDD VSS swtg_l m={ksw}
xca2_sp ca2t SP ph2 VDD VSS swn_l m={ksw}
xca2_op ca2o OP pl2 pl2_b VDD VSS swtg_l m={ksw}
xcb1 cb1t cb1o cgroup cu={cu} n=40
xcb1_sp cb1t SP ph1 VDD VSS swn_l m={ksw}
xcb1_op cb1o OP pl1 pl1_b VDD VSS swtg_l m={ksw}
xcb1_sn cb1t SN ph3 VDD VSS swn_l m={ksw}
xcb1_on cb1o ON pl3 pl3_b VDD VSS swtg_l m={ksw}
xcb2 cb2t cb2o cgroup cu={cu} n=40
xcb2_sn cb2t SN ph1 VDD VSS swn_l m={ksw}
xcb2_on cb2o ON pl1 pl1_b VDD VSS swtg_l m={ksw}
xcb2_sp cb2t SP ph3 VDD VSS swn_l m={ksw}
xcb2_op cb2o OP pl3 pl3_b VDD VSS swtg_l m={ksw}

* cf: samples the output against bo in one phase, injects 2 alpha v[n-1] in the next
* its output and vcm plates take swbs, A on the output or vcm side; on the ca and cb output plates
* swbs lost stored charge at ff (failure notes, Radius lost with bootstrapped integrating plates)
* trim adds 0.45 % to each cf group, which cancels the shift of alpha from finite gain and settling at typical
xbop bop VCMX pe VDD VSS swn_l m={ksw}
xbon bon VCMX pe VDD VSS swn_l m={ksw}

xf1p f1pt f1pi cgroup cu={cu} n={72*(1+trim)}
xf1p_o OP f1pi a1 a1_b VDD VSS swbs m={ksw}
xf1p_vcm VCM f1pi fv1 fv1_b VDD VSS swbs m={ksw}
xf1p_bo f1pt bop a1 VDD VSS swn_l m={ksw}
xf1p_vcmx f1pt VCMX zc VDD VSS swn_s m={ksw}
xf1p_sp f1pt SP ip1 VDD VSS swn_l m={ksw}
xf1p_sn f1pt SN in1 VDD VSS swn_l m={ksw}
xf1n f1nt f1ni cgroup cu={cu} n={72*(1+trim)}
xf1n_o ON f1ni a1 a1_b VDD VSS swbs m={ksw}
xf1n_vcm VCM f1ni fv1 fv1_b VDD VSS swbs m={ksw}
xf1n_bo f1nt bon a1 VDD VSS swn_l m={ksw}
xf1n_vcmx f1nt VCMX zc VDD VSS swn_s m={ksw}
xf1n_sn f1nt SN ip1 VDD VSS swn_l m={ksw}
xf1n_sp f1nt SP in1 VDD VSS swn_l m={ksw}

xf2p f2pt f2pi cgroup cu={cu} n={72*(1+trim)}
xf2p_o OP f2pi a2 a2_b VDD VSS swbs m={ksw}
xf2p_vcm VCM f2pi fv2 fv2_b VDD VSS swbs m={ksw}
xf2p_bo f2pt bop a2 VDD VSS swn_l m={ksw}
xf2p_vcmx f2pt VCMX zc VDD VSS swn_s m={ksw}
xf2p_sp f2pt SP ip2 VDD VSS swn_l m={ksw}
xf2p_sn f2pt SN in2 VDD VSS swn_l m={ksw}
xf2n f2nt f2ni cgroup cu={cu} n={72*(1+trim)}
xf2n_o ON f2ni a2 a2_b VDD VSS swbs m={ksw}
xf2n_vcm VCM f2ni fv2 fv2_b VDD VSS swbs m={ksw}
xf2n_bo f2nt bon a2 VDD VSS swn_l m={ksw}
xf2n_vcmx f2nt VCMX zc VDD VSS swn_s m={ksw}
xf2n_sn f2nt SN ip2 VDD VSS swn_l m={ksw}
xf2n_sp f2nt SP in2 VDD VSS swn_l m={ksw}

* clear
xclr_sp SP VCMX clr VDD VSS swn_l m={ksw}
xclr_sn SN VCMX clr VDD VSS swn_l m={ksw}
xclr_op OP VCM clr clr_b VDD VSS swtg_s m={ksw}
xclr_on ON VCM clr clr_b VDD VSS swtg_s m={ksw}

xin VDD VSS XP XN RP RN VCM VCMX SP SN
+ ph0 ph1 ph2 ph3 pe a1 a2 zc ip1 in1 ip2 in2 d1p d1n d2p d2n
+ sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3
+ ph0_b ph1_b ph2_b ph3_b a1_b a2_b zc_b d1p_b d1n_b d2p_b d2n_b sp0_b sp1_b sp2_b sp3_b sn0_b sn1_b sn2_b sn3_b
+ branch cu={cu} ksw={ksw}

* estimated wire loads, 0.2 fF/um: each line crosses the array once, the summing nodes and the
* outputs run its length, and the outputs also run to the next stage
cw_ph0 ph0 VSS {0.2f*span}
cw_ph1 ph1 VSS {0.2f*span}
cw_ph2 ph2 VSS {0.2f*span}
cw_ph3 ph3 VSS {0.2f*span}
cw_pe pe VSS {0.2f*span}
cw_cp1 cp1 VSS {0.2f*span}
cw_cp2 cp2 VSS {0.2f*span}
cw_a1 a1 VSS {0.2f*span}
cw_a2 a2 VSS {0.2f*span}
cw_fv1 fv1 VSS {0.2f*span}
cw_fv2 fv2 VSS {0.2f*span}
cw_zc zc VSS {0.2f*span}
cw_ip1 ip1 VSS {0.2f*span}
cw_in1 in1 VSS {0.2f*span}
cw_ip2 ip2 VSS {0.2f*span}
cw_in2 in2 VSS {0.2f*span}
cw_d1p d1p VSS {0.2f*span}
cw_d1n d1n VSS {0.2f*span}
cw_d2p d2p VSS {0.2f*span}
cw_d2n d2n VSS {0.2f*span}
cw_sp0 sp0 VSS {0.2f*span}
cw_sp1 sp1 VSS {0.2f*span}
cw_sp2 sp2 VSS {0.2f*span}
cw_sp3 sp3 VSS {0.2f*span}
cw_sn0 sn0 VSS {0.2f*span}
cw_sn1 sn1 VSS {0.2f*span}
cw_sn2 sn2 VSS {0.2f*span}
cw_sn3 sn3 VSS {0.2f*span}
cw_clr clr VSS {0.2f*span}
cw_pl0 pl0 VSS {0.2f*span}
cw_pl1 pl1 VSS {0.2f*span}
cw_pl2 pl2 VSS {0.2f*span}
cw_pl3 pl3 VSS {0.2f*span}
cw_ph0_b ph0_b VSS {0.2f*span}
cw_ph1_b ph1_b VSS {0.2f*span}
cw_ph2_b ph2_b VSS {0.2f*span}
cw_ph3_b ph3_b VSS {0.2f*span}
cw_a1_b a1_b VSS {0.2f*span}
cw_a2_b a2_b VSS {0.2f*span}
cw_zc_b zc_b VSS {0.2f*span}
cw_d1p_b d1p_b VSS {0.2f*span}
cw_d1n_b d1n_b VSS {0.2f*span}
cw_d2p_b d2p_b VSS {0.2f*span}
cw_d2n_b d2n_b VSS {0.2f*span}
cw_sp0_b sp0_b VSS {0.2f*span}
cw_sp1_b sp1_b VSS {0.2f*span}
cw_sp2_b sp2_b VSS {0.2f*span}
cw_sp3_b sp3_b VSS {0.2f*span}
cw_sn0_b sn0_b VSS {0.2f*span}
cw_sn1_b sn1_b VSS {0.2f*span}
cw_sn2_b sn2_b VSS {0.2f*span}
cw_sn3_b sn3_b VSS {0.2f*span}
cw_pl0_b pl0_b VSS {0.2f*span}
cw_pl1_b pl1_b VSS {0.2f*span}
cw_pl2_b pl2_b VSS {0.2f*span}
cw_pl3_b pl3_b VSS {0.2f*span}
cw_fv1_b fv1_b VSS {0.2f*span}
cw_fv2_b fv2_b VSS {0.2f*span}
cw_clr_b clr_b VSS {0.2f*span}
cw_sp SP VSS {0.2f*span}
cw_sn SN VSS {0.2f*span}
cw_op OP VSS {0.4f*span}
cw_on ON VSS {0.4f*span}

* amplifier; OP rises with SN - SP
xota SN SP vctl VBP VBPC VBN VBNS VBNC OP ON VDD VSS ota m={kota}
xcmfb OP ON VCM VBREF cp1 cp2 vctl VDD VSS cmfb m={kota}
.ends
