v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=VBREF}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=P1}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=P2}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=VCTL}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 20 60 {lab=P1B}
C {devices/lab_pin.sym} 20 60 1 0 {name=l1 sig_type=std_logic lab=P1B}
N -20 0 -60 0 {lab=P1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=P1}
N 20 -30 20 -60 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 50 0 {lab=VDD}
C {devices/lab_pin.sym} 50 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {local p1 complement, twice the nmos} 90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 -30 720 -60 {lab=P1B}
C {devices/lab_pin.sym} 720 -60 3 0 {name=l5 sig_type=std_logic lab=P1B}
N 680 0 640 0 {lab=P1}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=P1}
N 720 30 720 60 {lab=VSS}
C {devices/lab_pin.sym} 720 60 1 0 {name=l7 sig_type=std_logic lab=VSS}
N 720 0 750 0 {lab=VSS}
C {devices/lab_pin.sym} 750 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum inverter, drives four gates} 790 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 30 1420 60 {lab=P2B}
C {devices/lab_pin.sym} 1420 60 1 0 {name=l9 sig_type=std_logic lab=P2B}
N 1380 0 1340 0 {lab=P2}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l10 sig_type=std_logic lab=P2}
N 1420 -30 1420 -60 {lab=VDD}
C {devices/lab_pin.sym} 1420 -60 3 0 {name=l11 sig_type=std_logic lab=VDD}
N 1420 0 1450 0 {lab=VDD}
C {devices/lab_pin.sym} 1450 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {local p2 complement, twice the nmos} 1490 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -30 2120 -60 {lab=P2B}
C {devices/lab_pin.sym} 2120 -60 3 0 {name=l13 sig_type=std_logic lab=P2B}
N 2080 0 2040 0 {lab=P2}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l14 sig_type=std_logic lab=P2}
N 2120 30 2120 60 {lab=VSS}
C {devices/lab_pin.sym} 2120 60 1 0 {name=l15 sig_type=std_logic lab=VSS}
N 2120 0 2150 0 {lab=VSS}
C {devices/lab_pin.sym} 2150 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum inverter, drives four gates} 2190 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 230 20 200 {lab=TOPP1}
C {devices/lab_pin.sym} 20 200 3 0 {name=l17 sig_type=std_logic lab=TOPP1}
N -20 260 -60 260 {lab=P2}
C {devices/lab_pin.sym} -60 260 0 0 {name=l18 sig_type=std_logic lab=P2}
N 20 290 20 320 {lab=OUTP}
C {devices/lab_pin.sym} 20 320 1 0 {name=l19 sig_type=std_logic lab=OUTP}
N 20 260 50 260 {lab=VSS}
C {devices/lab_pin.sym} 50 260 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {minimum size for little charge into the 75 fF unit} 90 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 290 720 320 {lab=TOPP1}
C {devices/lab_pin.sym} 720 320 1 0 {name=l21 sig_type=std_logic lab=TOPP1}
N 680 260 640 260 {lab=P2B}
C {devices/lab_pin.sym} 640 260 0 0 {name=l22 sig_type=std_logic lab=P2B}
N 720 230 720 200 {lab=OUTP}
C {devices/lab_pin.sym} 720 200 3 0 {name=l23 sig_type=std_logic lab=OUTP}
N 720 260 750 260 {lab=VDD}
C {devices/lab_pin.sym} 750 260 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {twice the nmos, for a flat on-resistance} 790 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 230 1420 200 {lab=TOPN1}
C {devices/lab_pin.sym} 1420 200 3 0 {name=l25 sig_type=std_logic lab=TOPN1}
N 1380 260 1340 260 {lab=P2}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l26 sig_type=std_logic lab=P2}
N 1420 290 1420 320 {lab=OUTN}
C {devices/lab_pin.sym} 1420 320 1 0 {name=l27 sig_type=std_logic lab=OUTN}
N 1420 260 1450 260 {lab=VSS}
C {devices/lab_pin.sym} 1450 260 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {minimum size for little charge into the 75 fF unit} 1490 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 290 2120 320 {lab=TOPN1}
C {devices/lab_pin.sym} 2120 320 1 0 {name=l29 sig_type=std_logic lab=TOPN1}
N 2080 260 2040 260 {lab=P2B}
C {devices/lab_pin.sym} 2040 260 0 0 {name=l30 sig_type=std_logic lab=P2B}
N 2120 230 2120 200 {lab=OUTN}
C {devices/lab_pin.sym} 2120 200 3 0 {name=l31 sig_type=std_logic lab=OUTN}
N 2120 260 2150 260 {lab=VDD}
C {devices/lab_pin.sym} 2150 260 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {twice the nmos, for a flat on-resistance} 2190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 490 20 460 {lab=GATE1}
C {devices/lab_pin.sym} 20 460 3 0 {name=l33 sig_type=std_logic lab=GATE1}
N -20 520 -60 520 {lab=P2}
C {devices/lab_pin.sym} -60 520 0 0 {name=l34 sig_type=std_logic lab=P2}
N 20 550 20 580 {lab=VCTL}
C {devices/lab_pin.sym} 20 580 1 0 {name=l35 sig_type=std_logic lab=VCTL}
N 20 520 50 520 {lab=VSS}
C {devices/lab_pin.sym} 50 520 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {gate plate near 0.3 v, nmos alone is enough} 90 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 490 720 460 {lab=TOPP1}
C {devices/lab_pin.sym} 720 460 3 0 {name=l37 sig_type=std_logic lab=TOPP1}
N 680 520 640 520 {lab=P1}
C {devices/lab_pin.sym} 640 520 0 0 {name=l38 sig_type=std_logic lab=P1}
N 720 550 720 580 {lab=VCM}
C {devices/lab_pin.sym} 720 580 1 0 {name=l39 sig_type=std_logic lab=VCM}
N 720 520 750 520 {lab=VSS}
C {devices/lab_pin.sym} 750 520 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum size for little charge into the 75 fF unit} 790 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 550 1420 580 {lab=TOPP1}
C {devices/lab_pin.sym} 1420 580 1 0 {name=l41 sig_type=std_logic lab=TOPP1}
N 1380 520 1340 520 {lab=P1B}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l42 sig_type=std_logic lab=P1B}
N 1420 490 1420 460 {lab=VCM}
C {devices/lab_pin.sym} 1420 460 3 0 {name=l43 sig_type=std_logic lab=VCM}
N 1420 520 1450 520 {lab=VDD}
C {devices/lab_pin.sym} 1450 520 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {twice the nmos, for a flat on-resistance} 1490 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 490 2120 460 {lab=TOPN1}
C {devices/lab_pin.sym} 2120 460 3 0 {name=l45 sig_type=std_logic lab=TOPN1}
N 2080 520 2040 520 {lab=P1}
C {devices/lab_pin.sym} 2040 520 0 0 {name=l46 sig_type=std_logic lab=P1}
N 2120 550 2120 580 {lab=VCM}
C {devices/lab_pin.sym} 2120 580 1 0 {name=l47 sig_type=std_logic lab=VCM}
N 2120 520 2150 520 {lab=VSS}
C {devices/lab_pin.sym} 2150 520 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {minimum size for little charge into the 75 fF unit} 2190 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M13
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 810 20 840 {lab=TOPN1}
C {devices/lab_pin.sym} 20 840 1 0 {name=l49 sig_type=std_logic lab=TOPN1}
N -20 780 -60 780 {lab=P1B}
C {devices/lab_pin.sym} -60 780 0 0 {name=l50 sig_type=std_logic lab=P1B}
N 20 750 20 720 {lab=VCM}
C {devices/lab_pin.sym} 20 720 3 0 {name=l51 sig_type=std_logic lab=VCM}
N 20 780 50 780 {lab=VDD}
C {devices/lab_pin.sym} 50 780 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {twice the nmos, for a flat on-resistance} 90 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=M14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 750 720 720 {lab=GATE1}
C {devices/lab_pin.sym} 720 720 3 0 {name=l53 sig_type=std_logic lab=GATE1}
N 680 780 640 780 {lab=P1}
C {devices/lab_pin.sym} 640 780 0 0 {name=l54 sig_type=std_logic lab=P1}
N 720 810 720 840 {lab=VBREF}
C {devices/lab_pin.sym} 720 840 1 0 {name=l55 sig_type=std_logic lab=VBREF}
N 720 780 750 780 {lab=VSS}
C {devices/lab_pin.sym} 750 780 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {gate plate near 0.3 v, nmos alone is enough} 790 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 750 1420 720 {lab=TOPP2}
C {devices/lab_pin.sym} 1420 720 3 0 {name=l57 sig_type=std_logic lab=TOPP2}
N 1380 780 1340 780 {lab=P1}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l58 sig_type=std_logic lab=P1}
N 1420 810 1420 840 {lab=OUTP}
C {devices/lab_pin.sym} 1420 840 1 0 {name=l59 sig_type=std_logic lab=OUTP}
N 1420 780 1450 780 {lab=VSS}
C {devices/lab_pin.sym} 1450 780 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {minimum size for little charge into the 75 fF unit} 1490 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=M16
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 810 2120 840 {lab=TOPP2}
C {devices/lab_pin.sym} 2120 840 1 0 {name=l61 sig_type=std_logic lab=TOPP2}
N 2080 780 2040 780 {lab=P1B}
C {devices/lab_pin.sym} 2040 780 0 0 {name=l62 sig_type=std_logic lab=P1B}
N 2120 750 2120 720 {lab=OUTP}
C {devices/lab_pin.sym} 2120 720 3 0 {name=l63 sig_type=std_logic lab=OUTP}
N 2120 780 2150 780 {lab=VDD}
C {devices/lab_pin.sym} 2150 780 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {twice the nmos, for a flat on-resistance} 2190 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1010 20 980 {lab=TOPN2}
C {devices/lab_pin.sym} 20 980 3 0 {name=l65 sig_type=std_logic lab=TOPN2}
N -20 1040 -60 1040 {lab=P1}
C {devices/lab_pin.sym} -60 1040 0 0 {name=l66 sig_type=std_logic lab=P1}
N 20 1070 20 1100 {lab=OUTN}
C {devices/lab_pin.sym} 20 1100 1 0 {name=l67 sig_type=std_logic lab=OUTN}
N 20 1040 50 1040 {lab=VSS}
C {devices/lab_pin.sym} 50 1040 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {minimum size for little charge into the 75 fF unit} 90 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 1070 720 1100 {lab=TOPN2}
C {devices/lab_pin.sym} 720 1100 1 0 {name=l69 sig_type=std_logic lab=TOPN2}
N 680 1040 640 1040 {lab=P1B}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l70 sig_type=std_logic lab=P1B}
N 720 1010 720 980 {lab=OUTN}
C {devices/lab_pin.sym} 720 980 3 0 {name=l71 sig_type=std_logic lab=OUTN}
N 720 1040 750 1040 {lab=VDD}
C {devices/lab_pin.sym} 750 1040 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {twice the nmos, for a flat on-resistance} 790 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 0 {name=M19
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 1010 1420 980 {lab=GATE2}
C {devices/lab_pin.sym} 1420 980 3 0 {name=l73 sig_type=std_logic lab=GATE2}
N 1380 1040 1340 1040 {lab=P1}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l74 sig_type=std_logic lab=P1}
N 1420 1070 1420 1100 {lab=VCTL}
C {devices/lab_pin.sym} 1420 1100 1 0 {name=l75 sig_type=std_logic lab=VCTL}
N 1420 1040 1450 1040 {lab=VSS}
C {devices/lab_pin.sym} 1450 1040 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {gate plate near 0.3 v, nmos alone is enough} 1490 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=M20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 1010 2120 980 {lab=TOPP2}
C {devices/lab_pin.sym} 2120 980 3 0 {name=l77 sig_type=std_logic lab=TOPP2}
N 2080 1040 2040 1040 {lab=P2}
C {devices/lab_pin.sym} 2040 1040 0 0 {name=l78 sig_type=std_logic lab=P2}
N 2120 1070 2120 1100 {lab=VCM}
C {devices/lab_pin.sym} 2120 1100 1 0 {name=l79 sig_type=std_logic lab=VCM}
N 2120 1040 2150 1040 {lab=VSS}
C {devices/lab_pin.sym} 2150 1040 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {minimum size for little charge into the 75 fF unit} 2190 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M21
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1330 20 1360 {lab=TOPP2}
C {devices/lab_pin.sym} 20 1360 1 0 {name=l81 sig_type=std_logic lab=TOPP2}
N -20 1300 -60 1300 {lab=P2B}
C {devices/lab_pin.sym} -60 1300 0 0 {name=l82 sig_type=std_logic lab=P2B}
N 20 1270 20 1240 {lab=VCM}
C {devices/lab_pin.sym} 20 1240 3 0 {name=l83 sig_type=std_logic lab=VCM}
N 20 1300 50 1300 {lab=VDD}
C {devices/lab_pin.sym} 50 1300 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {twice the nmos, for a flat on-resistance} 90 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=M22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 1270 720 1240 {lab=TOPN2}
C {devices/lab_pin.sym} 720 1240 3 0 {name=l85 sig_type=std_logic lab=TOPN2}
N 680 1300 640 1300 {lab=P2}
C {devices/lab_pin.sym} 640 1300 0 0 {name=l86 sig_type=std_logic lab=P2}
N 720 1330 720 1360 {lab=VCM}
C {devices/lab_pin.sym} 720 1360 1 0 {name=l87 sig_type=std_logic lab=VCM}
N 720 1300 750 1300 {lab=VSS}
C {devices/lab_pin.sym} 750 1300 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {minimum size for little charge into the 75 fF unit} 790 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=M23
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 1330 1420 1360 {lab=TOPN2}
C {devices/lab_pin.sym} 1420 1360 1 0 {name=l89 sig_type=std_logic lab=TOPN2}
N 1380 1300 1340 1300 {lab=P2B}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l90 sig_type=std_logic lab=P2B}
N 1420 1270 1420 1240 {lab=VCM}
C {devices/lab_pin.sym} 1420 1240 3 0 {name=l91 sig_type=std_logic lab=VCM}
N 1420 1300 1450 1300 {lab=VDD}
C {devices/lab_pin.sym} 1450 1300 2 0 {name=l92 sig_type=std_logic lab=VDD}
T {twice the nmos, for a flat on-resistance} 1490 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M24
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 1270 2120 1240 {lab=GATE2}
C {devices/lab_pin.sym} 2120 1240 3 0 {name=l93 sig_type=std_logic lab=GATE2}
N 2080 1300 2040 1300 {lab=P2}
C {devices/lab_pin.sym} 2040 1300 0 0 {name=l94 sig_type=std_logic lab=P2}
N 2120 1330 2120 1360 {lab=VBREF}
C {devices/lab_pin.sym} 2120 1360 1 0 {name=l95 sig_type=std_logic lab=VBREF}
N 2120 1300 2150 1300 {lab=VSS}
C {devices/lab_pin.sym} 2150 1300 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {gate plate near 0.3 v, nmos alone is enough} 2190 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=C1
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
N 0 1530 0 1500 {lab=TOPP1}
C {devices/lab_pin.sym} 0 1500 3 0 {name=l97 sig_type=std_logic lab=TOPP1}
N 0 1590 0 1620 {lab=GATE1}
C {devices/lab_pin.sym} 0 1620 1 0 {name=l98 sig_type=std_logic lab=GATE1}
T {75 fF; with the 0.9 pF of controlled sink gates on vctl it sets the common-mode phase margin} 90 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1560 0 0 {name=C2
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
N 700 1530 700 1500 {lab=TOPN1}
C {devices/lab_pin.sym} 700 1500 3 0 {name=l99 sig_type=std_logic lab=TOPN1}
N 700 1590 700 1620 {lab=GATE1}
C {devices/lab_pin.sym} 700 1620 1 0 {name=l100 sig_type=std_logic lab=GATE1}
T {matched to c1} 790 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1560 0 0 {name=C3
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
N 1400 1530 1400 1500 {lab=TOPP2}
C {devices/lab_pin.sym} 1400 1500 3 0 {name=l101 sig_type=std_logic lab=TOPP2}
N 1400 1590 1400 1620 {lab=GATE2}
C {devices/lab_pin.sym} 1400 1620 1 0 {name=l102 sig_type=std_logic lab=GATE2}
T {second set, equal to the first} 1490 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1560 0 0 {name=C4
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
N 2100 1530 2100 1500 {lab=TOPN2}
C {devices/lab_pin.sym} 2100 1500 3 0 {name=l103 sig_type=std_logic lab=TOPN2}
N 2100 1590 2100 1620 {lab=GATE2}
C {devices/lab_pin.sym} 2100 1620 1 0 {name=l104 sig_type=std_logic lab=GATE2}
T {matched to c3} 2190 1530 0 0 0.2 0.2 {}
