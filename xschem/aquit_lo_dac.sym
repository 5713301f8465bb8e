v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 -140 140 -120 140 {}
L 4 -140 160 -120 160 {}
L 4 140 -160 120 -160 {}
L 4 140 -140 120 -140 {}
L 4 0 -200 0 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -142.5 -162.5 -137.5 -157.5 {name=VG dir=inout}
B 5 137.5 -162.5 142.5 -157.5 {name=OUT dir=out}
B 5 137.5 -142.5 142.5 -137.5 {name=DUMP dir=out}
B 5 -142.5 -142.5 -137.5 -137.5 {name=B0 dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=B1 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=B2 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=B3 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=B4 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=B5 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=B6 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=B7 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=BN0 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=BN1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=BN2 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=BN3 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=BN4 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=BN5 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=BN6 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=BN7 dir=in}
T {VG} -115 -166 0 0 0.2 0.2 {}
T {B0} -115 -146 0 0 0.2 0.2 {}
T {B1} -115 -126 0 0 0.2 0.2 {}
T {B2} -115 -106 0 0 0.2 0.2 {}
T {B3} -115 -86 0 0 0.2 0.2 {}
T {B4} -115 -66 0 0 0.2 0.2 {}
T {B5} -115 -46 0 0 0.2 0.2 {}
T {B6} -115 -26 0 0 0.2 0.2 {}
T {B7} -115 -6 0 0 0.2 0.2 {}
T {BN0} -115 14 0 0 0.2 0.2 {}
T {BN1} -115 34 0 0 0.2 0.2 {}
T {BN2} -115 54 0 0 0.2 0.2 {}
T {BN3} -115 74 0 0 0.2 0.2 {}
T {BN4} -115 94 0 0 0.2 0.2 {}
T {BN5} -115 114 0 0 0.2 0.2 {}
T {BN6} -115 134 0 0 0.2 0.2 {}
T {BN7} -115 154 0 0 0.2 0.2 {}
T {OUT} 115 -166 0 1 0.2 0.2 {}
T {DUMP} 115 -146 0 1 0.2 0.2 {}
T {VDD} 5 -178 0 0 0.2 0.2 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} 125 -205 0 0 0.2 0.2 {}
