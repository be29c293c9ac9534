v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 -140 -140 -100 -140 {}
T {IBIAS} -95 -146 0 0 0.2 0.2 {}
L 4 140 -140 100 -140 {}
T {VBP} 95 -146 0 1 0.2 0.2 {}
L 4 140 -100 100 -100 {}
T {VBPC} 95 -106 0 1 0.2 0.2 {}
L 4 140 -60 100 -60 {}
T {VBN} 95 -66 0 1 0.2 0.2 {}
L 4 140 -20 100 -20 {}
T {VBNS} 95 -26 0 1 0.2 0.2 {}
L 4 140 20 100 20 {}
T {VBNC} 95 14 0 1 0.2 0.2 {}
L 4 140 60 100 60 {}
T {VBREF} 95 54 0 1 0.2 0.2 {}
L 4 140 100 100 100 {}
T {VDD} 95 94 0 1 0.2 0.2 {}
L 4 140 140 100 140 {}
T {VSS} 95 134 0 1 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=IBIAS dir=in}
B 5 137.5 -142.5 142.5 -137.5 {name=VBP dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=VBPC dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=VBN dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=VBNS dir=out}
B 5 137.5 17.5 142.5 22.5 {name=VBNC dir=out}
B 5 137.5 57.5 142.5 62.5 {name=VBREF dir=out}
B 5 137.5 97.5 142.5 102.5 {name=VDD dir=inout}
B 5 137.5 137.5 142.5 142.5 {name=VSS dir=inout}
T {@symname} -60 150 0 0 0.25 0.25 {}
T {@name} -100 -205 0 0 0.25 0.25 {}
