v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -120 0 -80 {}
T {VDD} 4 -75 0 0 0.2 0.2 {}
L 4 0 80 0 120 {}
T {VSS} 4 60 0 0 0.2 0.2 {}
L 4 -120 -40 -80 -40 {}
T {INP} -75 -46 0 0 0.2 0.2 {}
L 4 -120 0 -80 0 {}
T {INN} -75 -6 0 0 0.2 0.2 {}
L 4 -120 40 -80 40 {}
T {LAT} -75 34 0 0 0.2 0.2 {}
L 4 80 -40 120 -40 {}
T {Q} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 120 0 {}
T {QB} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=LAT dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=Q dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=QB dir=out}
T {@symname} -70 40 0 0 0.25 0.25 {}
T {@name} -80 -105 0 0 0.25 0.25 {}
