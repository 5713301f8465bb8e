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
L 4 -100 0 -80 0 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=LO dir=out}
B 5 97.5 17.5 102.5 22.5 {name=LOB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -75 -6 0 0 0.2 0.2 {}
T {LO} 75 -26 0 1 0.2 0.2 {}
T {LOB} 75 14 0 1 0.2 0.2 {}
T {VDD} 5 -58 0 0 0.2 0.2 {}
T {VSS} 5 44 0 0 0.2 0.2 {}
T {@symname} -70 85 0 0 0.3 0.3 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
