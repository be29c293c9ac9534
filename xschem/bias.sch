v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=VBPC}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=VBNS}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=VBNC}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=VBREF}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 20 60 {lab=CORE}
C {devices/lab_pin.sym} 20 60 1 0 {name=l1 sig_type=std_logic lab=CORE}
N -20 0 -60 0 {lab=CORE}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=CORE}
N 20 -30 20 -60 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 50 0 {lab=VDD}
C {devices/lab_pin.sym} 50 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {input pair geometry and current density, so its gm follows} 90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M2
l=0.3u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 30 720 60 {lab=MIRROR}
C {devices/lab_pin.sym} 720 60 1 0 {name=l5 sig_type=std_logic lab=MIRROR}
N 680 0 640 0 {lab=CORE}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=CORE}
N 720 -30 720 -60 {lab=DEGEN}
C {devices/lab_pin.sym} 720 -60 3 0 {name=l7 sig_type=std_logic lab=DEGEN}
N 720 0 750 0 {lab=DEGEN}
C {devices/lab_pin.sym} 750 0 2 0 {name=l8 sig_type=std_logic lab=DEGEN}
T {4x m1, bulk on source against body effect} 790 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R1
w=1u
l=32u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1400 -30 1400 -60 {lab=VDD}
C {devices/lab_pin.sym} 1400 -60 3 0 {name=l9 sig_type=std_logic lab=VDD}
N 1400 30 1400 60 {lab=DEGEN}
C {devices/lab_pin.sym} 1400 60 1 0 {name=l10 sig_type=std_logic lab=DEGEN}
T {sets gm of m1, rppd for its low temperature coefficient} 1490 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M3
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -30 2120 -60 {lab=CORE}
C {devices/lab_pin.sym} 2120 -60 3 0 {name=l11 sig_type=std_logic lab=CORE}
N 2080 0 2040 0 {lab=MIRROR}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l12 sig_type=std_logic lab=MIRROR}
N 2120 30 2120 60 {lab=VSS}
C {devices/lab_pin.sym} 2120 60 1 0 {name=l13 sig_type=std_logic lab=VSS}
N 2120 0 2150 0 {lab=VSS}
C {devices/lab_pin.sym} 2150 0 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {long channel for equal core currents} 2190 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M4
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 230 20 200 {lab=MIRROR}
C {devices/lab_pin.sym} 20 200 3 0 {name=l15 sig_type=std_logic lab=MIRROR}
N -20 260 -60 260 {lab=MIRROR}
C {devices/lab_pin.sym} -60 260 0 0 {name=l16 sig_type=std_logic lab=MIRROR}
N 20 290 20 320 {lab=VSS}
C {devices/lab_pin.sym} 20 320 1 0 {name=l17 sig_type=std_logic lab=VSS}
N 20 260 50 260 {lab=VSS}
C {devices/lab_pin.sym} 50 260 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {matched to m3} 90 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=M5
l=1u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 230 720 200 {lab=VBP}
C {devices/lab_pin.sym} 720 200 3 0 {name=l19 sig_type=std_logic lab=VBP}
N 680 260 640 260 {lab=MIRROR}
C {devices/lab_pin.sym} 640 260 0 0 {name=l20 sig_type=std_logic lab=MIRROR}
N 720 290 720 320 {lab=VSS}
C {devices/lab_pin.sym} 720 320 1 0 {name=l21 sig_type=std_logic lab=VSS}
N 720 260 750 260 {lab=VSS}
C {devices/lab_pin.sym} 750 260 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {4x the core current, so vbp settles on its 20 pF of ota gates before the clear ends} 790 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=M6
l=1u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 290 1420 320 {lab=VBP}
C {devices/lab_pin.sym} 1420 320 1 0 {name=l23 sig_type=std_logic lab=VBP}
N 1380 260 1340 260 {lab=VBP}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l24 sig_type=std_logic lab=VBP}
N 1420 230 1420 200 {lab=VDD}
C {devices/lab_pin.sym} 1420 200 3 0 {name=l25 sig_type=std_logic lab=VDD}
N 1420 260 1450 260 {lab=VDD}
C {devices/lab_pin.sym} 1450 260 2 0 {name=l26 sig_type=std_logic lab=VDD}
T {density of the ota tail and output sources} 1490 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M7
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 290 2120 320 {lab=VBN}
C {devices/lab_pin.sym} 2120 320 1 0 {name=l27 sig_type=std_logic lab=VBN}
N 2080 260 2040 260 {lab=CORE}
C {devices/lab_pin.sym} 2040 260 0 0 {name=l28 sig_type=std_logic lab=CORE}
N 2120 230 2120 200 {lab=VDD}
C {devices/lab_pin.sym} 2120 200 3 0 {name=l29 sig_type=std_logic lab=VDD}
N 2120 260 2150 260 {lab=VDD}
C {devices/lab_pin.sym} 2150 260 2 0 {name=l30 sig_type=std_logic lab=VDD}
T {copy of the core current} 2190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M8
l=0.5u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 490 20 460 {lab=VBN}
C {devices/lab_pin.sym} 20 460 3 0 {name=l31 sig_type=std_logic lab=VBN}
N -20 520 -60 520 {lab=VBN}
C {devices/lab_pin.sym} -60 520 0 0 {name=l32 sig_type=std_logic lab=VBN}
N 20 550 20 580 {lab=VSS}
C {devices/lab_pin.sym} 20 580 1 0 {name=l33 sig_type=std_logic lab=VSS}
N 20 520 50 520 {lab=VSS}
C {devices/lab_pin.sym} 50 520 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {density of the ota fixed sinks} 90 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=M9
l=1u
w=21u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 550 720 580 {lab=REPTAIL}
C {devices/lab_pin.sym} 720 580 1 0 {name=l35 sig_type=std_logic lab=REPTAIL}
N 680 520 640 520 {lab=VBP}
C {devices/lab_pin.sym} 640 520 0 0 {name=l36 sig_type=std_logic lab=VBP}
N 720 490 720 460 {lab=VDD}
C {devices/lab_pin.sym} 720 460 3 0 {name=l37 sig_type=std_logic lab=VDD}
N 720 520 750 520 {lab=VDD}
C {devices/lab_pin.sym} 750 520 2 0 {name=l38 sig_type=std_logic lab=VDD}
T {replica of one ota half at 1/10: half the tail} 790 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=M24
l=0.25u
w=32u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 550 1420 580 {lab=VBREF}
C {devices/lab_pin.sym} 1420 580 1 0 {name=l39 sig_type=std_logic lab=VBREF}
N 1380 520 1340 520 {lab=VBN}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l40 sig_type=std_logic lab=VBN}
N 1420 490 1420 460 {lab=REPTAIL}
C {devices/lab_pin.sym} 1420 460 3 0 {name=l41 sig_type=std_logic lab=REPTAIL}
N 1420 520 1450 520 {lab=REPTAIL}
C {devices/lab_pin.sym} 1450 520 2 0 {name=l42 sig_type=std_logic lab=REPTAIL}
T {input device, gate on vbn near vcmx so m9 sees the tail vds} 1490 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=M27
l=1u
w=8.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 550 2120 580 {lab=REPTOP}
C {devices/lab_pin.sym} 2120 580 1 0 {name=l43 sig_type=std_logic lab=REPTOP}
N 2080 520 2040 520 {lab=VBP}
C {devices/lab_pin.sym} 2040 520 0 0 {name=l44 sig_type=std_logic lab=VBP}
N 2120 490 2120 460 {lab=VDD}
C {devices/lab_pin.sym} 2120 460 3 0 {name=l45 sig_type=std_logic lab=VDD}
N 2120 520 2150 520 {lab=VDD}
C {devices/lab_pin.sym} 2150 520 2 0 {name=l46 sig_type=std_logic lab=VDD}
T {output source} 2190 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M28
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 810 20 840 {lab=VBREF}
C {devices/lab_pin.sym} 20 840 1 0 {name=l47 sig_type=std_logic lab=VBREF}
N -20 780 -60 780 {lab=VBPC}
C {devices/lab_pin.sym} -60 780 0 0 {name=l48 sig_type=std_logic lab=VBPC}
N 20 750 20 720 {lab=REPTOP}
C {devices/lab_pin.sym} 20 720 3 0 {name=l49 sig_type=std_logic lab=REPTOP}
N 20 780 50 780 {lab=VDD}
C {devices/lab_pin.sym} 50 780 2 0 {name=l50 sig_type=std_logic lab=VDD}
T {output cascode at the ota density, so m27 sees the vds of the ota sources} 90 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=M25
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 750 720 720 {lab=VBREF}
C {devices/lab_pin.sym} 720 720 3 0 {name=l51 sig_type=std_logic lab=VBREF}
N 680 780 640 780 {lab=VBNS}
C {devices/lab_pin.sym} 640 780 0 0 {name=l52 sig_type=std_logic lab=VBNS}
N 720 810 720 840 {lab=REPSINK}
C {devices/lab_pin.sym} 720 840 1 0 {name=l53 sig_type=std_logic lab=REPSINK}
N 720 780 750 780 {lab=VSS}
C {devices/lab_pin.sym} 750 780 2 0 {name=l54 sig_type=std_logic lab=VSS}
T {sink cascode} 790 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=M10
l=0.5u
w=19.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 750 1420 720 {lab=REPSINK}
C {devices/lab_pin.sym} 1420 720 3 0 {name=l55 sig_type=std_logic lab=REPSINK}
N 1380 780 1340 780 {lab=VBREF}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l56 sig_type=std_logic lab=VBREF}
N 1420 810 1420 840 {lab=VSS}
C {devices/lab_pin.sym} 1420 840 1 0 {name=l57 sig_type=std_logic lab=VSS}
N 1420 780 1450 780 {lab=VSS}
C {devices/lab_pin.sym} 1450 780 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {controlled sink, diode through m25; 5 % over 1/10 centres vbref within 2 mV at the four corners} 1490 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=M26
l=0.5u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 750 2120 720 {lab=REPSINK}
C {devices/lab_pin.sym} 2120 720 3 0 {name=l59 sig_type=std_logic lab=REPSINK}
N 2080 780 2040 780 {lab=VBN}
C {devices/lab_pin.sym} 2040 780 0 0 {name=l60 sig_type=std_logic lab=VBN}
N 2120 810 2120 840 {lab=VSS}
C {devices/lab_pin.sym} 2120 840 1 0 {name=l61 sig_type=std_logic lab=VSS}
N 2120 780 2150 780 {lab=VSS}
C {devices/lab_pin.sym} 2150 780 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {fixed sink} 2190 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M11
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1070 20 1100 {lab=VBNS}
C {devices/lab_pin.sym} 20 1100 1 0 {name=l63 sig_type=std_logic lab=VBNS}
N -20 1040 -60 1040 {lab=CORE}
C {devices/lab_pin.sym} -60 1040 0 0 {name=l64 sig_type=std_logic lab=CORE}
N 20 1010 20 980 {lab=VDD}
C {devices/lab_pin.sym} 20 980 3 0 {name=l65 sig_type=std_logic lab=VDD}
N 20 1040 50 1040 {lab=VDD}
C {devices/lab_pin.sym} 50 1040 2 0 {name=l66 sig_type=std_logic lab=VDD}
T {copy of the core current} 90 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1040 0 0 {name=M12
l=0.5u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 1010 720 980 {lab=VBNS}
C {devices/lab_pin.sym} 720 980 3 0 {name=l67 sig_type=std_logic lab=VBNS}
N 680 1040 640 1040 {lab=VBNS}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l68 sig_type=std_logic lab=VBNS}
N 720 1070 720 1100 {lab=SSTACK}
C {devices/lab_pin.sym} 720 1100 1 0 {name=l69 sig_type=std_logic lab=SSTACK}
N 720 1040 750 1040 {lab=VSS}
C {devices/lab_pin.sym} 750 1040 2 0 {name=l70 sig_type=std_logic lab=VSS}
T {density of the ota sink cascode} 790 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1040 0 0 {name=R2
w=1u
l=46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1400 1010 1400 980 {lab=SSTACK}
C {devices/lab_pin.sym} 1400 980 3 0 {name=l71 sig_type=std_logic lab=SSTACK}
N 1400 1070 1400 1100 {lab=VSS}
C {devices/lab_pin.sym} 1400 1100 1 0 {name=l72 sig_type=std_logic lab=VSS}
T {sink drain level, ptat like the sink vdsat} 1490 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=M14
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 1070 2120 1100 {lab=VBNC}
C {devices/lab_pin.sym} 2120 1100 1 0 {name=l73 sig_type=std_logic lab=VBNC}
N 2080 1040 2040 1040 {lab=CORE}
C {devices/lab_pin.sym} 2040 1040 0 0 {name=l74 sig_type=std_logic lab=CORE}
N 2120 1010 2120 980 {lab=VDD}
C {devices/lab_pin.sym} 2120 980 3 0 {name=l75 sig_type=std_logic lab=VDD}
N 2120 1040 2150 1040 {lab=VDD}
C {devices/lab_pin.sym} 2150 1040 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {copy of the core current} 2190 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M15
l=0.5u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1270 20 1240 {lab=VBNC}
C {devices/lab_pin.sym} 20 1240 3 0 {name=l77 sig_type=std_logic lab=VBNC}
N -20 1300 -60 1300 {lab=VBNC}
C {devices/lab_pin.sym} -60 1300 0 0 {name=l78 sig_type=std_logic lab=VBNC}
N 20 1330 20 1360 {lab=NSTACK}
C {devices/lab_pin.sym} 20 1360 1 0 {name=l79 sig_type=std_logic lab=NSTACK}
N 20 1300 50 1300 {lab=VSS}
C {devices/lab_pin.sym} 50 1300 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {density of the ota output n cascode} 90 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1300 0 0 {name=R3
w=1u
l=80u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 700 1270 700 1240 {lab=NSTACK}
C {devices/lab_pin.sym} 700 1240 3 0 {name=l81 sig_type=std_logic lab=NSTACK}
N 700 1330 700 1360 {lab=VSS}
C {devices/lab_pin.sym} 700 1360 1 0 {name=l82 sig_type=std_logic lab=VSS}
T {folding node level} 790 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=M17
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 1270 1420 1240 {lab=VBPC}
C {devices/lab_pin.sym} 1420 1240 3 0 {name=l83 sig_type=std_logic lab=VBPC}
N 1380 1300 1340 1300 {lab=MIRROR}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l84 sig_type=std_logic lab=MIRROR}
N 1420 1330 1420 1360 {lab=VSS}
C {devices/lab_pin.sym} 1420 1360 1 0 {name=l85 sig_type=std_logic lab=VSS}
N 1420 1300 1450 1300 {lab=VSS}
C {devices/lab_pin.sym} 1450 1300 2 0 {name=l86 sig_type=std_logic lab=VSS}
T {copy of the core current} 1490 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=M18
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 1330 2120 1360 {lab=VBPC}
C {devices/lab_pin.sym} 2120 1360 1 0 {name=l87 sig_type=std_logic lab=VBPC}
N 2080 1300 2040 1300 {lab=VBPC}
C {devices/lab_pin.sym} 2040 1300 0 0 {name=l88 sig_type=std_logic lab=VBPC}
N 2120 1270 2120 1240 {lab=PSTACK}
C {devices/lab_pin.sym} 2120 1240 3 0 {name=l89 sig_type=std_logic lab=PSTACK}
N 2120 1300 2150 1300 {lab=VDD}
C {devices/lab_pin.sym} 2150 1300 2 0 {name=l90 sig_type=std_logic lab=VDD}
T {density of the ota p cascode} 2190 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=R4
w=1u
l=60u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 1530 0 1500 {lab=VDD}
C {devices/lab_pin.sym} 0 1500 3 0 {name=l91 sig_type=std_logic lab=VDD}
N 0 1590 0 1620 {lab=PSTACK}
C {devices/lab_pin.sym} 0 1620 1 0 {name=l92 sig_type=std_logic lab=PSTACK}
T {output source vds} 90 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=M20
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 1530 720 1500 {lab=IBIAS}
C {devices/lab_pin.sym} 720 1500 3 0 {name=l93 sig_type=std_logic lab=IBIAS}
N 680 1560 640 1560 {lab=IBIAS}
C {devices/lab_pin.sym} 640 1560 0 0 {name=l94 sig_type=std_logic lab=IBIAS}
N 720 1590 720 1620 {lab=VSS}
C {devices/lab_pin.sym} 720 1620 1 0 {name=l95 sig_type=std_logic lab=VSS}
N 720 1560 750 1560 {lab=VSS}
C {devices/lab_pin.sym} 750 1560 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {takes the 10 uA reference at about 0.3 V} 790 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=M21
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 1530 1420 1500 {lab=SENSE}
C {devices/lab_pin.sym} 1420 1500 3 0 {name=l97 sig_type=std_logic lab=SENSE}
N 1380 1560 1340 1560 {lab=IBIAS}
C {devices/lab_pin.sym} 1340 1560 0 0 {name=l98 sig_type=std_logic lab=IBIAS}
N 1420 1590 1420 1620 {lab=VSS}
C {devices/lab_pin.sym} 1420 1620 1 0 {name=l99 sig_type=std_logic lab=VSS}
N 1420 1560 1450 1560 {lab=VSS}
C {devices/lab_pin.sym} 1450 1560 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {half of ibias against the core copy in m22} 1490 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=M22
l=0.3u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 1590 2120 1620 {lab=SENSE}
C {devices/lab_pin.sym} 2120 1620 1 0 {name=l101 sig_type=std_logic lab=SENSE}
N 2080 1560 2040 1560 {lab=CORE}
C {devices/lab_pin.sym} 2040 1560 0 0 {name=l102 sig_type=std_logic lab=CORE}
N 2120 1530 2120 1500 {lab=VDD}
C {devices/lab_pin.sym} 2120 1500 3 0 {name=l103 sig_type=std_logic lab=VDD}
N 2120 1560 2150 1560 {lab=VDD}
C {devices/lab_pin.sym} 2150 1560 2 0 {name=l104 sig_type=std_logic lab=VDD}
T {core copy, outweighs m21 once the core runs} 2190 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M23
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1850 20 1880 {lab=MIRROR}
C {devices/lab_pin.sym} 20 1880 1 0 {name=l105 sig_type=std_logic lab=MIRROR}
N -20 1820 -60 1820 {lab=SENSE}
C {devices/lab_pin.sym} -60 1820 0 0 {name=l106 sig_type=std_logic lab=SENSE}
N 20 1790 20 1760 {lab=VDD}
C {devices/lab_pin.sym} 20 1760 3 0 {name=l107 sig_type=std_logic lab=VDD}
N 20 1820 50 1820 {lab=VDD}
C {devices/lab_pin.sym} 50 1820 2 0 {name=l108 sig_type=std_logic lab=VDD}
T {start-up kick into the core while sense is low} 90 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1820 0 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
N 700 1790 700 1760 {lab=VBREF}
C {devices/lab_pin.sym} 700 1760 3 0 {name=l109 sig_type=std_logic lab=VBREF}
N 700 1850 700 1880 {lab=VSS}
C {devices/lab_pin.sym} 700 1880 1 0 {name=l110 sig_type=std_logic lab=VSS}
T {600 fF takes the cmfb refresh charge while m10 restores vbref} 790 1790 0 0 0.2 0.2 {}
