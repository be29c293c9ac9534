v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -140 -100 -100 -100 {}
T {OUTP} -95 -106 0 0 0.2 0.2 {}
L 4 -140 -60 -100 -60 {}
T {OUTN} -95 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -100 -20 {}
T {VCM} -95 -26 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {VBREF} -95 14 0 0 0.2 0.2 {}
L 4 -140 60 -100 60 {}
T {P1} -95 54 0 0 0.2 0.2 {}
L 4 -140 100 -100 100 {}
T {P2} -95 94 0 0 0.2 0.2 {}
L 4 140 -100 100 -100 {}
T {VCTL} 95 -106 0 1 0.2 0.2 {}
L 4 140 -60 100 -60 {}
T {VDD} 95 -66 0 1 0.2 0.2 {}
L 4 140 -20 100 -20 {}
T {VSS} 95 -26 0 1 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=OUTP dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=OUTN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VCM dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VBREF dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=P1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=P2 dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=VCTL dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=VDD dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=VSS dir=inout}
T {@symname} -60 110 0 0 0.25 0.25 {}
T {@name} -100 -165 0 0 0.25 0.25 {}
