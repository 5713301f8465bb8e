v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IREF dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=EN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CODE0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CODE1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=CODE2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CODE3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CODE4 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=CODE5 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=CODE6 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=CODE7 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=LO dir=out}
B 5 97.5 17.5 102.5 22.5 {name=LOB dir=out}
T {IREF} -75 -86 0 0 0.2 0.2 {}
T {EN} -75 -66 0 0 0.2 0.2 {}
T {CODE0} -75 -46 0 0 0.2 0.2 {}
T {CODE1} -75 -26 0 0 0.2 0.2 {}
T {CODE2} -75 -6 0 0 0.2 0.2 {}
T {CODE3} -75 14 0 0 0.2 0.2 {}
T {CODE4} -75 34 0 0 0.2 0.2 {}
T {CODE5} -75 54 0 0 0.2 0.2 {}
T {CODE6} -75 74 0 0 0.2 0.2 {}
T {CODE7} -75 94 0 0 0.2 0.2 {}
T {LO} 75 -6 0 1 0.2 0.2 {}
T {LOB} 75 14 0 1 0.2 0.2 {}
T {VDD} 5 -118 0 0 0.2 0.2 {}
T {VSS} 5 104 0 0 0.2 0.2 {}
T {@symname} -70 145 0 0 0.3 0.3 {}
T {@name} 85 -145 0 0 0.2 0.2 {}
