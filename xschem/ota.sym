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
T {INP} -95 -146 0 0 0.2 0.2 {}
L 4 -140 -100 -100 -100 {}
T {INN} -95 -106 0 0 0.2 0.2 {}
L 4 -140 -60 -100 -60 {}
T {VCTL} -95 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -100 -20 {}
T {VBP} -95 -26 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {VBPC} -95 14 0 0 0.2 0.2 {}
L 4 -140 60 -100 60 {}
T {VBN} -95 54 0 0 0.2 0.2 {}
L 4 -140 100 -100 100 {}
T {VBNS} -95 94 0 0 0.2 0.2 {}
L 4 -140 140 -100 140 {}
T {VBNC} -95 134 0 0 0.2 0.2 {}
L 4 140 -140 100 -140 {}
T {OUTP} 95 -146 0 1 0.2 0.2 {}
L 4 140 -100 100 -100 {}
T {OUTN} 95 -106 0 1 0.2 0.2 {}
L 4 140 -60 100 -60 {}
T {VDD} 95 -66 0 1 0.2 0.2 {}
L 4 140 -20 100 -20 {}
T {VSS} 95 -26 0 1 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=INP dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=INN dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VCTL dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBP dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VBPC dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VBN dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=VBNS dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=VBNC dir=in}
B 5 137.5 -142.5 142.5 -137.5 {name=OUTP dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=OUTN dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=VDD dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=VSS dir=inout}
T {@symname} -60 150 0 0 0.25 0.25 {}
T {@name} -100 -205 0 0 0.25 0.25 {}
