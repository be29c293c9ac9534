v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -60 0 0 {name=p6 lab=ENB}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=A}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l6 sig_type=std_logic lab=A}
N 20 30 20 60 {lab=B}
C {devices/lab_pin.sym} 20 60 1 0 {name=l7 sig_type=std_logic lab=B}
N -20 0 -60 0 {lab=EN}
C {devices/lab_pin.sym} -60 0 0 0 {name=l8 sig_type=std_logic lab=EN}
N 20 0 50 0 {lab=VSS}
C {devices/lab_pin.sym} 50 0 2 0 {name=l9 sig_type=std_logic lab=VSS}
T {l 0.4 um for the lower vth near mid-rail} 110 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M2
l=0.3u
w=36u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 290 20 320 {lab=A}
C {devices/lab_pin.sym} 20 320 1 0 {name=l10 sig_type=std_logic lab=A}
N 20 230 20 200 {lab=B}
C {devices/lab_pin.sym} 20 200 3 0 {name=l11 sig_type=std_logic lab=B}
N -20 260 -60 260 {lab=ENB}
C {devices/lab_pin.sym} -60 260 0 0 {name=l12 sig_type=std_logic lab=ENB}
N 20 260 50 260 {lab=VDD}
C {devices/lab_pin.sym} 50 260 2 0 {name=l13 sig_type=std_logic lab=VDD}
T {n:p width ratio gives least gate area for 680 ohm worst at 0.62 V, ss, 1.08 V, -40 C, so 0.5 ns on 2.8 pF at m=4} 110 230 0 0 0.2 0.2 {}
T {ENB comes from the line's own kit inverter in the phase drivers} 110 350 0 0 0.2 0.2 {}
