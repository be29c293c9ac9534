v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.2u
w=2.8u
ng=1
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
T {0.99 kohm at 0.35 V, ss, 1.08 V, -40 C, and 1.13 kohm at 125 C} 110 -30 0 0 0.2 0.2 {}
