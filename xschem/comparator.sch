v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -120 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -500 -80 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -500 -40 0 0 {name=p5 lab=LAT}
C {devices/opin.sym} -500 0 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -500 40 0 0 {name=p7 lab=QB}
T {stage one} -40 -330 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2
l=0.2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -230 20 -260 {lab=integ_p}
C {devices/lab_pin.sym} 20 -260 3 0 {name=l8 sig_type=std_logic lab=integ_p}
N 20 -170 20 -140 {lab=tail1}
C {devices/lab_pin.sym} 20 -140 1 0 {name=l9 sig_type=std_logic lab=tail1}
N -20 -200 -60 -200 {lab=INP}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l10 sig_type=std_logic lab=INP}
N 20 -200 50 -200 {lab=VSS}
C {devices/lab_pin.sym} 50 -200 2 0 {name=l11 sig_type=std_logic lab=VSS}
T {l 0.2 um for lower vth at 0.6 V, ss, -40 C; width sets offset and stage-one gain} 110 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3
l=0.2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 30 20 0 {lab=integ_n}
C {devices/lab_pin.sym} 20 0 3 0 {name=l12 sig_type=std_logic lab=integ_n}
N 20 90 20 120 {lab=tail1}
C {devices/lab_pin.sym} 20 120 1 0 {name=l13 sig_type=std_logic lab=tail1}
N -20 60 -60 60 {lab=INN}
C {devices/lab_pin.sym} -60 60 0 0 {name=l14 sig_type=std_logic lab=INN}
N 20 60 50 60 {lab=VSS}
C {devices/lab_pin.sym} 50 60 2 0 {name=l15 sig_type=std_logic lab=VSS}
T {l 0.2 um for lower vth at 0.6 V, ss, -40 C; width sets offset and stage-one gain} 110 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 290 20 260 {lab=tail1}
C {devices/lab_pin.sym} 20 260 3 0 {name=l16 sig_type=std_logic lab=tail1}
N 20 350 20 380 {lab=VSS}
C {devices/lab_pin.sym} 20 380 1 0 {name=l17 sig_type=std_logic lab=VSS}
N -20 320 -60 320 {lab=lat_delayed}
C {devices/lab_pin.sym} -60 320 0 0 {name=l18 sig_type=std_logic lab=lat_delayed}
N 20 320 50 320 {lab=VSS}
C {devices/lab_pin.sym} 50 320 2 0 {name=l19 sig_type=std_logic lab=VSS}
T {as wide as one input device, so the pair keeps its headroom} 110 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 610 20 640 {lab=integ_p}
C {devices/lab_pin.sym} 20 640 1 0 {name=l20 sig_type=std_logic lab=integ_p}
N 20 550 20 520 {lab=VDD}
C {devices/lab_pin.sym} 20 520 3 0 {name=l21 sig_type=std_logic lab=VDD}
N -20 580 -60 580 {lab=lat_delayed}
C {devices/lab_pin.sym} -60 580 0 0 {name=l22 sig_type=std_logic lab=lat_delayed}
N 20 580 50 580 {lab=VDD}
C {devices/lab_pin.sym} 50 580 2 0 {name=l23 sig_type=std_logic lab=VDD}
T {small: precharge has the whole reset phase} 110 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 870 20 900 {lab=integ_n}
C {devices/lab_pin.sym} 20 900 1 0 {name=l24 sig_type=std_logic lab=integ_n}
N 20 810 20 780 {lab=VDD}
C {devices/lab_pin.sym} 20 780 3 0 {name=l25 sig_type=std_logic lab=VDD}
N -20 840 -60 840 {lab=lat_delayed}
C {devices/lab_pin.sym} -60 840 0 0 {name=l26 sig_type=std_logic lab=lat_delayed}
N 20 840 50 840 {lab=VDD}
C {devices/lab_pin.sym} 50 840 2 0 {name=l27 sig_type=std_logic lab=VDD}
T {matches M4} 110 810 0 0 0.2 0.2 {}
T {stage two} 860 -330 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M6
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -170 920 -140 {lab=tail2}
C {devices/lab_pin.sym} 920 -140 1 0 {name=l28 sig_type=std_logic lab=tail2}
N 920 -230 920 -260 {lab=VDD}
C {devices/lab_pin.sym} 920 -260 3 0 {name=l29 sig_type=std_logic lab=VDD}
N 880 -200 840 -200 {lab=lat_b}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l30 sig_type=std_logic lab=lat_b}
N 920 -200 950 -200 {lab=VDD}
C {devices/lab_pin.sym} 950 -200 2 0 {name=l31 sig_type=std_logic lab=VDD}
T {with the latch pmos, sets the resolve time at ss, -40 C} 1010 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 90 920 120 {lab=out_n}
C {devices/lab_pin.sym} 920 120 1 0 {name=l32 sig_type=std_logic lab=out_n}
N 920 30 920 0 {lab=tail2}
C {devices/lab_pin.sym} 920 0 3 0 {name=l33 sig_type=std_logic lab=tail2}
N 880 60 840 60 {lab=out_p}
C {devices/lab_pin.sym} 840 60 0 0 {name=l34 sig_type=std_logic lab=out_p}
N 920 60 950 60 {lab=VDD}
C {devices/lab_pin.sym} 950 60 2 0 {name=l35 sig_type=std_logic lab=VDD}
T {twice the latch nmos for balanced regeneration} 1010 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=M8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 350 920 380 {lab=out_p}
C {devices/lab_pin.sym} 920 380 1 0 {name=l36 sig_type=std_logic lab=out_p}
N 920 290 920 260 {lab=tail2}
C {devices/lab_pin.sym} 920 260 3 0 {name=l37 sig_type=std_logic lab=tail2}
N 880 320 840 320 {lab=out_n}
C {devices/lab_pin.sym} 840 320 0 0 {name=l38 sig_type=std_logic lab=out_n}
N 920 320 950 320 {lab=VDD}
C {devices/lab_pin.sym} 950 320 2 0 {name=l39 sig_type=std_logic lab=VDD}
T {matches M7} 1010 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 580 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 550 920 520 {lab=out_n}
C {devices/lab_pin.sym} 920 520 3 0 {name=l40 sig_type=std_logic lab=out_n}
N 920 610 920 640 {lab=VSS}
C {devices/lab_pin.sym} 920 640 1 0 {name=l41 sig_type=std_logic lab=VSS}
N 880 580 840 580 {lab=out_p}
C {devices/lab_pin.sym} 840 580 0 0 {name=l42 sig_type=std_logic lab=out_p}
N 920 580 950 580 {lab=VSS}
C {devices/lab_pin.sym} 950 580 2 0 {name=l43 sig_type=std_logic lab=VSS}
T {regeneration gm against the SR latch input load} 1010 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 840 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 810 920 780 {lab=out_p}
C {devices/lab_pin.sym} 920 780 3 0 {name=l44 sig_type=std_logic lab=out_p}
N 920 870 920 900 {lab=VSS}
C {devices/lab_pin.sym} 920 900 1 0 {name=l45 sig_type=std_logic lab=VSS}
N 880 840 840 840 {lab=out_n}
C {devices/lab_pin.sym} 840 840 0 0 {name=l46 sig_type=std_logic lab=out_n}
N 920 840 950 840 {lab=VSS}
C {devices/lab_pin.sym} 950 840 2 0 {name=l47 sig_type=std_logic lab=VSS}
T {matches M9} 1010 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 1070 920 1040 {lab=out_p}
C {devices/lab_pin.sym} 920 1040 3 0 {name=l48 sig_type=std_logic lab=out_p}
N 920 1130 920 1160 {lab=VSS}
C {devices/lab_pin.sym} 920 1160 1 0 {name=l49 sig_type=std_logic lab=VSS}
N 880 1100 840 1100 {lab=integ_p}
C {devices/lab_pin.sym} 840 1100 0 0 {name=l50 sig_type=std_logic lab=integ_p}
N 920 1100 950 1100 {lab=VSS}
C {devices/lab_pin.sym} 950 1100 2 0 {name=l51 sig_type=std_logic lab=VSS}
T {as wide as the latch nmos, so the stage-one imbalance steers the latch} 1010 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1360 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 1330 920 1300 {lab=out_n}
C {devices/lab_pin.sym} 920 1300 3 0 {name=l52 sig_type=std_logic lab=out_n}
N 920 1390 920 1420 {lab=VSS}
C {devices/lab_pin.sym} 920 1420 1 0 {name=l53 sig_type=std_logic lab=VSS}
N 880 1360 840 1360 {lab=integ_n}
C {devices/lab_pin.sym} 840 1360 0 0 {name=l54 sig_type=std_logic lab=integ_n}
N 920 1360 950 1360 {lab=VSS}
C {devices/lab_pin.sym} 950 1360 2 0 {name=l55 sig_type=std_logic lab=VSS}
T {matches M11} 1010 1330 0 0 0.2 0.2 {}
T {clock} 1760 -330 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M13
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 -170 1820 -140 {lab=lat_b}
C {devices/lab_pin.sym} 1820 -140 1 0 {name=l56 sig_type=std_logic lab=lat_b}
N 1820 -230 1820 -260 {lab=VDD}
C {devices/lab_pin.sym} 1820 -260 3 0 {name=l57 sig_type=std_logic lab=VDD}
N 1780 -200 1740 -200 {lab=LAT}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l58 sig_type=std_logic lab=LAT}
N 1820 -200 1850 -200 {lab=VDD}
C {devices/lab_pin.sym} 1850 -200 2 0 {name=l59 sig_type=std_logic lab=VDD}
T {drives the M6 gate in under 0.1 ns} 1910 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 30 1820 0 {lab=lat_b}
C {devices/lab_pin.sym} 1820 0 3 0 {name=l60 sig_type=std_logic lab=lat_b}
N 1820 90 1820 120 {lab=VSS}
C {devices/lab_pin.sym} 1820 120 1 0 {name=l61 sig_type=std_logic lab=VSS}
N 1780 60 1740 60 {lab=LAT}
C {devices/lab_pin.sym} 1740 60 0 0 {name=l62 sig_type=std_logic lab=LAT}
N 1820 60 1850 60 {lab=VSS}
C {devices/lab_pin.sym} 1850 60 2 0 {name=l63 sig_type=std_logic lab=VSS}
T {half the pmos for equal edges} 1910 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 0 {name=M15
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 350 1820 380 {lab=lat_delayed}
C {devices/lab_pin.sym} 1820 380 1 0 {name=l64 sig_type=std_logic lab=lat_delayed}
N 1820 290 1820 260 {lab=VDD}
C {devices/lab_pin.sym} 1820 260 3 0 {name=l65 sig_type=std_logic lab=VDD}
N 1780 320 1740 320 {lab=lat_b}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l66 sig_type=std_logic lab=lat_b}
N 1820 320 1850 320 {lab=VDD}
C {devices/lab_pin.sym} 1850 320 2 0 {name=l67 sig_type=std_logic lab=VDD}
T {drives M1, M4 and M5} 1910 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 580 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 550 1820 520 {lab=lat_delayed}
C {devices/lab_pin.sym} 1820 520 3 0 {name=l68 sig_type=std_logic lab=lat_delayed}
N 1820 610 1820 640 {lab=VSS}
C {devices/lab_pin.sym} 1820 640 1 0 {name=l69 sig_type=std_logic lab=VSS}
N 1780 580 1740 580 {lab=lat_b}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l70 sig_type=std_logic lab=lat_b}
N 1820 580 1850 580 {lab=VSS}
C {devices/lab_pin.sym} 1850 580 2 0 {name=l71 sig_type=std_logic lab=VSS}
T {half the pmos for equal edges} 1910 550 0 0 0.2 0.2 {}
T {stage one is clocked one inverter after stage two. when both started together,
integ_p and integ_n had fully discharged at ss, 125 C before the M6 gate fell,
and the decision came out inverted.} 1760 760 0 0 0.25 0.25 {}
T {output latch} 2660 -330 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=M17
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2720 -170 2720 -140 {lab=stack_q}
C {devices/lab_pin.sym} 2720 -140 1 0 {name=l72 sig_type=std_logic lab=stack_q}
N 2720 -230 2720 -260 {lab=VDD}
C {devices/lab_pin.sym} 2720 -260 3 0 {name=l73 sig_type=std_logic lab=VDD}
N 2680 -200 2640 -200 {lab=out_n}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l74 sig_type=std_logic lab=out_n}
N 2720 -200 2750 -200 {lab=VDD}
C {devices/lab_pin.sym} 2750 -200 2 0 {name=l75 sig_type=std_logic lab=VDD}
T {series pair, twice the nmos width} 2810 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 60 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2720 90 2720 120 {lab=Q}
C {devices/lab_pin.sym} 2720 120 1 0 {name=l76 sig_type=std_logic lab=Q}
N 2720 30 2720 0 {lab=stack_q}
C {devices/lab_pin.sym} 2720 0 3 0 {name=l77 sig_type=std_logic lab=stack_q}
N 2680 60 2640 60 {lab=QB}
C {devices/lab_pin.sym} 2640 60 0 0 {name=l78 sig_type=std_logic lab=QB}
N 2720 60 2750 60 {lab=VDD}
C {devices/lab_pin.sym} 2750 60 2 0 {name=l79 sig_type=std_logic lab=VDD}
T {series pair, twice the nmos width} 2810 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 320 0 0 {name=M19
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2720 290 2720 260 {lab=Q}
C {devices/lab_pin.sym} 2720 260 3 0 {name=l80 sig_type=std_logic lab=Q}
N 2720 350 2720 380 {lab=VSS}
C {devices/lab_pin.sym} 2720 380 1 0 {name=l81 sig_type=std_logic lab=VSS}
N 2680 320 2640 320 {lab=out_n}
C {devices/lab_pin.sym} 2640 320 0 0 {name=l82 sig_type=std_logic lab=out_n}
N 2720 320 2750 320 {lab=VSS}
C {devices/lab_pin.sym} 2750 320 2 0 {name=l83 sig_type=std_logic lab=VSS}
T {small: the SR latch only restores} 2810 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 580 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2720 550 2720 520 {lab=Q}
C {devices/lab_pin.sym} 2720 520 3 0 {name=l84 sig_type=std_logic lab=Q}
N 2720 610 2720 640 {lab=VSS}
C {devices/lab_pin.sym} 2720 640 1 0 {name=l85 sig_type=std_logic lab=VSS}
N 2680 580 2640 580 {lab=QB}
C {devices/lab_pin.sym} 2640 580 0 0 {name=l86 sig_type=std_logic lab=QB}
N 2720 580 2750 580 {lab=VSS}
C {devices/lab_pin.sym} 2750 580 2 0 {name=l87 sig_type=std_logic lab=VSS}
T {small: the SR latch only restores} 2810 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 840 0 0 {name=M21
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2720 870 2720 900 {lab=stack_qb}
C {devices/lab_pin.sym} 2720 900 1 0 {name=l88 sig_type=std_logic lab=stack_qb}
N 2720 810 2720 780 {lab=VDD}
C {devices/lab_pin.sym} 2720 780 3 0 {name=l89 sig_type=std_logic lab=VDD}
N 2680 840 2640 840 {lab=out_p}
C {devices/lab_pin.sym} 2640 840 0 0 {name=l90 sig_type=std_logic lab=out_p}
N 2720 840 2750 840 {lab=VDD}
C {devices/lab_pin.sym} 2750 840 2 0 {name=l91 sig_type=std_logic lab=VDD}
T {series pair, twice the nmos width} 2810 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1100 0 0 {name=M22
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2720 1130 2720 1160 {lab=QB}
C {devices/lab_pin.sym} 2720 1160 1 0 {name=l92 sig_type=std_logic lab=QB}
N 2720 1070 2720 1040 {lab=stack_qb}
C {devices/lab_pin.sym} 2720 1040 3 0 {name=l93 sig_type=std_logic lab=stack_qb}
N 2680 1100 2640 1100 {lab=Q}
C {devices/lab_pin.sym} 2640 1100 0 0 {name=l94 sig_type=std_logic lab=Q}
N 2720 1100 2750 1100 {lab=VDD}
C {devices/lab_pin.sym} 2750 1100 2 0 {name=l95 sig_type=std_logic lab=VDD}
T {series pair, twice the nmos width} 2810 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1360 0 0 {name=M23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2720 1330 2720 1300 {lab=QB}
C {devices/lab_pin.sym} 2720 1300 3 0 {name=l96 sig_type=std_logic lab=QB}
N 2720 1390 2720 1420 {lab=VSS}
C {devices/lab_pin.sym} 2720 1420 1 0 {name=l97 sig_type=std_logic lab=VSS}
N 2680 1360 2640 1360 {lab=out_p}
C {devices/lab_pin.sym} 2640 1360 0 0 {name=l98 sig_type=std_logic lab=out_p}
N 2720 1360 2750 1360 {lab=VSS}
C {devices/lab_pin.sym} 2750 1360 2 0 {name=l99 sig_type=std_logic lab=VSS}
T {small: the SR latch only restores} 2810 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1620 0 0 {name=M24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2720 1590 2720 1560 {lab=QB}
C {devices/lab_pin.sym} 2720 1560 3 0 {name=l100 sig_type=std_logic lab=QB}
N 2720 1650 2720 1680 {lab=VSS}
C {devices/lab_pin.sym} 2720 1680 1 0 {name=l101 sig_type=std_logic lab=VSS}
N 2680 1620 2640 1620 {lab=Q}
C {devices/lab_pin.sym} 2640 1620 0 0 {name=l102 sig_type=std_logic lab=Q}
N 2720 1620 2750 1620 {lab=VSS}
C {devices/lab_pin.sym} 2750 1620 2 0 {name=l103 sig_type=std_logic lab=VSS}
T {small: the SR latch only restores} 2810 1590 0 0 0.2 0.2 {}
