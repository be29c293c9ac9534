v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VCTL}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=VBPC}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=VBNS}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=VBNC}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=OUTN}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=1u
w=420u
ng=42
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 20 60 {lab=TAIL}
C {devices/lab_pin.sym} 20 60 1 0 {name=l1 sig_type=std_logic lab=TAIL}
N -20 0 -60 0 {lab=VBP}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
N 20 -30 20 -60 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 50 0 {lab=VDD}
C {devices/lab_pin.sym} 50 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {tail 0.5 mA, 10.5x the vbp diode, moderate inversion (gm/id about 10) for headroom} 90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M2
l=0.25u
w=320u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 30 720 60 {lab=FOLDN}
C {devices/lab_pin.sym} 720 60 1 0 {name=l5 sig_type=std_logic lab=FOLDN}
N 680 0 640 0 {lab=INP}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=INP}
N 720 -30 720 -60 {lab=TAIL}
C {devices/lab_pin.sym} 720 -60 3 0 {name=l7 sig_type=std_logic lab=TAIL}
N 720 0 750 0 {lab=TAIL}
C {devices/lab_pin.sym} 750 0 2 0 {name=l8 sig_type=std_logic lab=TAIL}
T {input pair near weak inversion for gm/id; l 0.25 trades gate capacitance against output resistance} 790 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M3
l=0.25u
w=320u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 30 1420 60 {lab=FOLDP}
C {devices/lab_pin.sym} 1420 60 1 0 {name=l9 sig_type=std_logic lab=FOLDP}
N 1380 0 1340 0 {lab=INN}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l10 sig_type=std_logic lab=INN}
N 1420 -30 1420 -60 {lab=TAIL}
C {devices/lab_pin.sym} 1420 -60 3 0 {name=l11 sig_type=std_logic lab=TAIL}
N 1420 0 1450 0 {lab=TAIL}
C {devices/lab_pin.sym} 1450 0 2 0 {name=l12 sig_type=std_logic lab=TAIL}
T {matched to m2} 1490 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M4
l=0.5u
w=25u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -30 2120 -60 {lab=SINKP}
C {devices/lab_pin.sym} 2120 -60 3 0 {name=l13 sig_type=std_logic lab=SINKP}
N 2080 0 2040 0 {lab=VBN}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
N 2120 30 2120 60 {lab=VSS}
C {devices/lab_pin.sym} 2120 60 1 0 {name=l15 sig_type=std_logic lab=VSS}
N 2120 0 2150 0 {lab=VSS}
C {devices/lab_pin.sym} 2150 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {fixed part of the 0.35 mA folding sink (0.034 mA at typical), kept small so the cmfb holds the rest} 2190 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5
l=0.5u
w=185u
ng=37
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 230 20 200 {lab=SINKP}
C {devices/lab_pin.sym} 20 200 3 0 {name=l17 sig_type=std_logic lab=SINKP}
N -20 260 -60 260 {lab=VCTL}
C {devices/lab_pin.sym} -60 260 0 0 {name=l18 sig_type=std_logic lab=VCTL}
N 20 290 20 320 {lab=VSS}
C {devices/lab_pin.sym} 20 320 1 0 {name=l19 sig_type=std_logic lab=VSS}
N 20 260 50 260 {lab=VSS}
C {devices/lab_pin.sym} 50 260 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {0.3 mA under common-mode control; l 0.5 keeps vctl at 0.4 pF a side} 90 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=M6
l=0.5u
w=25u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 230 720 200 {lab=SINKN}
C {devices/lab_pin.sym} 720 200 3 0 {name=l21 sig_type=std_logic lab=SINKN}
N 680 260 640 260 {lab=VBN}
C {devices/lab_pin.sym} 640 260 0 0 {name=l22 sig_type=std_logic lab=VBN}
N 720 290 720 320 {lab=VSS}
C {devices/lab_pin.sym} 720 320 1 0 {name=l23 sig_type=std_logic lab=VSS}
N 720 260 750 260 {lab=VSS}
C {devices/lab_pin.sym} 750 260 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {matched to m4} 790 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=M7
l=0.5u
w=185u
ng=37
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 230 1420 200 {lab=SINKN}
C {devices/lab_pin.sym} 1420 200 3 0 {name=l25 sig_type=std_logic lab=SINKN}
N 1380 260 1340 260 {lab=VCTL}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l26 sig_type=std_logic lab=VCTL}
N 1420 290 1420 320 {lab=VSS}
C {devices/lab_pin.sym} 1420 320 1 0 {name=l27 sig_type=std_logic lab=VSS}
N 1420 260 1450 260 {lab=VSS}
C {devices/lab_pin.sym} 1450 260 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {matched to m5} 1490 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=M8
l=0.5u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 230 2120 200 {lab=FOLDP}
C {devices/lab_pin.sym} 2120 200 3 0 {name=l29 sig_type=std_logic lab=FOLDP}
N 2080 260 2040 260 {lab=VBNS}
C {devices/lab_pin.sym} 2040 260 0 0 {name=l30 sig_type=std_logic lab=VBNS}
N 2120 290 2120 320 {lab=SINKP}
C {devices/lab_pin.sym} 2120 320 1 0 {name=l31 sig_type=std_logic lab=SINKP}
N 2120 260 2150 260 {lab=VSS}
C {devices/lab_pin.sym} 2150 260 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {sink cascode, the n devices alone give too little output resistance} 2190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M9
l=0.5u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 490 20 460 {lab=FOLDN}
C {devices/lab_pin.sym} 20 460 3 0 {name=l33 sig_type=std_logic lab=FOLDN}
N -20 520 -60 520 {lab=VBNS}
C {devices/lab_pin.sym} -60 520 0 0 {name=l34 sig_type=std_logic lab=VBNS}
N 20 550 20 580 {lab=SINKN}
C {devices/lab_pin.sym} 20 580 1 0 {name=l35 sig_type=std_logic lab=SINKN}
N 20 520 50 520 {lab=VSS}
C {devices/lab_pin.sym} 50 520 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {matched to m8} 90 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=M10
l=0.5u
w=120u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 490 720 460 {lab=OUTP}
C {devices/lab_pin.sym} 720 460 3 0 {name=l37 sig_type=std_logic lab=OUTP}
N 680 520 640 520 {lab=VBNC}
C {devices/lab_pin.sym} 640 520 0 0 {name=l38 sig_type=std_logic lab=VBNC}
N 720 550 720 580 {lab=FOLDP}
C {devices/lab_pin.sym} 720 580 1 0 {name=l39 sig_type=std_logic lab=FOLDP}
N 720 520 750 520 {lab=VSS}
C {devices/lab_pin.sym} 750 520 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {output cascode near weak inversion for the lower swing} 790 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=M11
l=0.5u
w=120u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 490 1420 460 {lab=OUTN}
C {devices/lab_pin.sym} 1420 460 3 0 {name=l41 sig_type=std_logic lab=OUTN}
N 1380 520 1340 520 {lab=VBNC}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l42 sig_type=std_logic lab=VBNC}
N 1420 550 1420 580 {lab=FOLDN}
C {devices/lab_pin.sym} 1420 580 1 0 {name=l43 sig_type=std_logic lab=FOLDN}
N 1420 520 1450 520 {lab=VSS}
C {devices/lab_pin.sym} 1450 520 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {matched to m10} 1490 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=M12
l=0.5u
w=200u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 550 2120 580 {lab=OUTP}
C {devices/lab_pin.sym} 2120 580 1 0 {name=l45 sig_type=std_logic lab=OUTP}
N 2080 520 2040 520 {lab=VBPC}
C {devices/lab_pin.sym} 2040 520 0 0 {name=l46 sig_type=std_logic lab=VBPC}
N 2120 490 2120 460 {lab=CASP}
C {devices/lab_pin.sym} 2120 460 3 0 {name=l47 sig_type=std_logic lab=CASP}
N 2120 520 2150 520 {lab=VDD}
C {devices/lab_pin.sym} 2150 520 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {wide, weak inversion, for the upper output swing} 2190 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M13
l=0.5u
w=200u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 810 20 840 {lab=OUTN}
C {devices/lab_pin.sym} 20 840 1 0 {name=l49 sig_type=std_logic lab=OUTN}
N -20 780 -60 780 {lab=VBPC}
C {devices/lab_pin.sym} -60 780 0 0 {name=l50 sig_type=std_logic lab=VBPC}
N 20 750 20 720 {lab=CASN}
C {devices/lab_pin.sym} 20 720 3 0 {name=l51 sig_type=std_logic lab=CASN}
N 20 780 50 780 {lab=VDD}
C {devices/lab_pin.sym} 50 780 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {matched to m12} 90 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 780 0 0 {name=M14
l=1u
w=84u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 810 720 840 {lab=CASP}
C {devices/lab_pin.sym} 720 840 1 0 {name=l53 sig_type=std_logic lab=CASP}
N 680 780 640 780 {lab=VBP}
C {devices/lab_pin.sym} 640 780 0 0 {name=l54 sig_type=std_logic lab=VBP}
N 720 750 720 720 {lab=VDD}
C {devices/lab_pin.sym} 720 720 3 0 {name=l55 sig_type=std_logic lab=VDD}
N 720 780 750 780 {lab=VDD}
C {devices/lab_pin.sym} 750 780 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {0.1 mA output branch, 2.1x the vbp diode} 790 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=M15
l=1u
w=84u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 810 1420 840 {lab=CASN}
C {devices/lab_pin.sym} 1420 840 1 0 {name=l57 sig_type=std_logic lab=CASN}
N 1380 780 1340 780 {lab=VBP}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l58 sig_type=std_logic lab=VBP}
N 1420 750 1420 720 {lab=VDD}
C {devices/lab_pin.sym} 1420 720 3 0 {name=l59 sig_type=std_logic lab=VDD}
N 1420 780 1450 780 {lab=VDD}
C {devices/lab_pin.sym} 1450 780 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {matched to m14} 1490 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 780 0 0 {name=C1
model=cap_cmim
w=12.9u
l=12.9u
m=1
spiceprefix=X
}
N 2100 750 2100 720 {lab=OUTP}
C {devices/lab_pin.sym} 2100 720 3 0 {name=l61 sig_type=std_logic lab=OUTP}
N 2100 810 2100 840 {lab=VSS}
C {devices/lab_pin.sym} 2100 840 1 0 {name=l62 sig_type=std_logic lab=VSS}
T {0.25 pF; slows the code 0 loop more than the alpha 0.9 loop, for phase margin} 2190 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C2
model=cap_cmim
w=12.9u
l=12.9u
m=1
spiceprefix=X
}
N 0 1010 0 980 {lab=OUTN}
C {devices/lab_pin.sym} 0 980 3 0 {name=l63 sig_type=std_logic lab=OUTN}
N 0 1070 0 1100 {lab=VSS}
C {devices/lab_pin.sym} 0 1100 1 0 {name=l64 sig_type=std_logic lab=VSS}
T {matched to c1} 90 1010 0 0 0.2 0.2 {}
