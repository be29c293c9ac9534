v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=A}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l1 sig_type=std_logic lab=A}
N 20 30 20 60 {lab=B}
C {devices/lab_pin.sym} 20 60 1 0 {name=l2 sig_type=std_logic lab=B}
N -20 0 -60 0 {lab=g}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=g}
N 20 0 50 0 {lab=VSS}
C {devices/lab_pin.sym} 50 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {boosted gate: 115 ohm worst over 0.35 to 0.85 V at ss, 1.08 V, -40 and 125 C} 110 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 230 20 200 {lab=bb}
C {devices/lab_pin.sym} 20 200 3 0 {name=l5 sig_type=std_logic lab=bb}
N 20 290 20 320 {lab=VSS}
C {devices/lab_pin.sym} 20 320 1 0 {name=l6 sig_type=std_logic lab=VSS}
N -20 260 -60 260 {lab=ENB}
C {devices/lab_pin.sym} -60 260 0 0 {name=l7 sig_type=std_logic lab=ENB}
N 20 260 50 260 {lab=VSS}
C {devices/lab_pin.sym} 50 260 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {empties the boost capacitor's bottom plate while the line is low} 110 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 490 20 460 {lab=bb}
C {devices/lab_pin.sym} 20 460 3 0 {name=l9 sig_type=std_logic lab=bb}
N 20 550 20 580 {lab=A}
C {devices/lab_pin.sym} 20 580 1 0 {name=l10 sig_type=std_logic lab=A}
N -20 520 -60 520 {lab=g}
C {devices/lab_pin.sym} -60 520 0 0 {name=l11 sig_type=std_logic lab=g}
N 20 520 50 520 {lab=VSS}
C {devices/lab_pin.sym} 50 520 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {puts the bottom plate on A once the gate is up} 110 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 750 20 720 {lab=VDD}
C {devices/lab_pin.sym} 20 720 3 0 {name=l13 sig_type=std_logic lab=VDD}
N 20 810 20 840 {lab=bt}
C {devices/lab_pin.sym} 20 840 1 0 {name=l14 sig_type=std_logic lab=bt}
N -20 780 -60 780 {lab=g}
C {devices/lab_pin.sym} -60 780 0 0 {name=l15 sig_type=std_logic lab=g}
N 20 780 50 780 {lab=bt}
C {devices/lab_pin.sym} 50 780 2 0 {name=l16 sig_type=std_logic lab=bt}
T {charges the top plate to VDD in 6 states; well on bt, the highest node} 110 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1010 20 980 {lab=bt}
C {devices/lab_pin.sym} 20 980 3 0 {name=l17 sig_type=std_logic lab=bt}
N 20 1070 20 1100 {lab=g}
C {devices/lab_pin.sym} 20 1100 1 0 {name=l18 sig_type=std_logic lab=g}
N -20 1040 -60 1040 {lab=p}
C {devices/lab_pin.sym} -60 1040 0 0 {name=l19 sig_type=std_logic lab=p}
N 20 1040 50 1040 {lab=bt}
C {devices/lab_pin.sym} 50 1040 2 0 {name=l20 sig_type=std_logic lab=bt}
T {top plate onto the gate} 110 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1270 20 1240 {lab=VDD}
C {devices/lab_pin.sym} 20 1240 3 0 {name=l21 sig_type=std_logic lab=VDD}
N 20 1330 20 1360 {lab=p}
C {devices/lab_pin.sym} 20 1360 1 0 {name=l22 sig_type=std_logic lab=p}
N -20 1300 -60 1300 {lab=EN}
C {devices/lab_pin.sym} -60 1300 0 0 {name=l23 sig_type=std_logic lab=EN}
N 20 1300 50 1300 {lab=VDD}
C {devices/lab_pin.sym} 50 1300 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {M5's gate to VDD while the line is low, and off before M7 pulls it down} 110 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1530 20 1500 {lab=p}
C {devices/lab_pin.sym} 20 1500 3 0 {name=l25 sig_type=std_logic lab=p}
N 20 1590 20 1620 {lab=bb}
C {devices/lab_pin.sym} 20 1620 1 0 {name=l26 sig_type=std_logic lab=bb}
N -20 1560 -60 1560 {lab=EN}
C {devices/lab_pin.sym} -60 1560 0 0 {name=l27 sig_type=std_logic lab=EN}
N 20 1560 50 1560 {lab=VSS}
C {devices/lab_pin.sym} 50 1560 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {starts the turn-on} 110 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1790 20 1760 {lab=p}
C {devices/lab_pin.sym} 20 1760 3 0 {name=l29 sig_type=std_logic lab=p}
N 20 1850 20 1880 {lab=bb}
C {devices/lab_pin.sym} 20 1880 1 0 {name=l30 sig_type=std_logic lab=bb}
N -20 1820 -60 1820 {lab=g}
C {devices/lab_pin.sym} -60 1820 0 0 {name=l31 sig_type=std_logic lab=g}
N 20 1820 50 1820 {lab=VSS}
C {devices/lab_pin.sym} 50 1820 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {holds M5's gate on the bottom plate, so M5 never sees more than VDD} 110 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2050 20 2020 {lab=g}
C {devices/lab_pin.sym} 20 2020 3 0 {name=l33 sig_type=std_logic lab=g}
N 20 2110 20 2140 {lab=m}
C {devices/lab_pin.sym} 20 2140 1 0 {name=l34 sig_type=std_logic lab=m}
N -20 2080 -60 2080 {lab=VDD}
C {devices/lab_pin.sym} -60 2080 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 20 2080 50 2080 {lab=VSS}
C {devices/lab_pin.sym} 50 2080 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {takes half the boosted gate, so neither pull-down sees more than VDD} 110 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2310 20 2280 {lab=m}
C {devices/lab_pin.sym} 20 2280 3 0 {name=l37 sig_type=std_logic lab=m}
N 20 2370 20 2400 {lab=VSS}
C {devices/lab_pin.sym} 20 2400 1 0 {name=l38 sig_type=std_logic lab=VSS}
N -20 2340 -60 2340 {lab=ENB}
C {devices/lab_pin.sym} -60 2340 0 0 {name=l39 sig_type=std_logic lab=ENB}
N 20 2340 50 2340 {lab=VSS}
C {devices/lab_pin.sym} 50 2340 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {gate pull-down} 110 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2570 20 2540 {lab=bb}
C {devices/lab_pin.sym} 20 2540 3 0 {name=l41 sig_type=std_logic lab=bb}
N 20 2630 20 2660 {lab=A}
C {devices/lab_pin.sym} 20 2660 1 0 {name=l42 sig_type=std_logic lab=A}
N -20 2600 -60 2600 {lab=EN}
C {devices/lab_pin.sym} -60 2600 0 0 {name=l43 sig_type=std_logic lab=EN}
N 20 2600 50 2600 {lab=VSS}
C {devices/lab_pin.sym} 50 2600 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {holds the bottom plate near A while M5 first draws on the boost charge; without it the plate dips 0.11 V below ground} 110 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2860 0 0 {name=C1
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
N 0 2830 0 2800 {lab=bt}
C {devices/lab_pin.sym} 0 2800 3 0 {name=l45 sig_type=std_logic lab=bt}
N 0 2890 0 2920 {lab=bb}
C {devices/lab_pin.sym} 0 2920 1 0 {name=l46 sig_type=std_logic lab=bb}
T {198 fF, about 5 times the gate node, so the gate sits 0.83 to 0.86 VDD above A} 110 2830 0 0 0.2 0.2 {}
