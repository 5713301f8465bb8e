v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
L 4 40 60 40 80 {}
B 4 -60 -60 60 60 {fill=false}
B 5 -22.5 -82.5 -17.5 -77.5 {name=D1 dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=D2 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G1 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=G2 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=S dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {D1} -25 -55 0 0 0.2 0.2 {}
T {D2} 15 -55 0 0 0.2 0.2 {}
T {G1} -55 -7 0 0 0.2 0.2 {}
T {G2} 55 -7 0 1 0.2 0.2 {}
T {S} -5 40 0 0 0.2 0.2 {}
T {VSS} 35 40 0 1 0.2 0.2 {}
T {@symname} -30 15 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
