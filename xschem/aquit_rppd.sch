v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd over the substrate of a p+ ring on VSS} -200 -160 0 0 0.3 0.3 {}
N 0 -30 0 -80 {lab=PLUS}
N 0 -80 160 -80 {lab=PLUS}
N 0 30 0 80 {lab=MINUS}
N 0 80 160 80 {lab=MINUS}
C {devices/iopin.sym} 160 -80 0 0 {name=p1 lab=PLUS}
C {devices/iopin.sym} 160 80 0 0 {name=p2 lab=MINUS}
C {devices/iopin.sym} -200 160 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5e-6
l=5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
