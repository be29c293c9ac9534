v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -120 -20 -80 -20 {}
T {A} -75 -26 0 0 0.2 0.2 {}
L 4 80 -20 120 -20 {}
T {B} 75 -26 0 1 0.2 0.2 {}
L 4 -120 20 -80 20 {}
T {EN} -75 14 0 0 0.2 0.2 {}
L 4 -120 40 -80 40 {}
T {ENB} -75 34 0 0 0.2 0.2 {}
L 4 0 -100 0 -60 {}
T {VDD} 4 -55 0 0 0.2 0.2 {}
L 4 0 60 0 100 {}
T {VSS} 4 40 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=B dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=EN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=ENB dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -70 20 0 0 0.25 0.25 {}
T {@name} -80 -85 0 0 0.25 0.25 {}
