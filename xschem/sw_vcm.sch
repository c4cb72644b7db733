v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 / 0.5 um, about 1 kOhm at vcm. Not widened,
to keep the channel charge near 15 fC} 140 -110 0 0 0.22 0.22 {}
T {isolated p-well in deep n-well, both tied to vcm
because the cell has no vdd. No body effect,
0.72 V of gate drive at 1.62 V} 140 30 0 0 0.22 0.22 {}
N -100 -80 20 -80 {lab=a}
N 20 -80 20 -30 {lab=a}
N -100 80 20 80 {lab=b}
N 20 30 20 80 {lab=b}
N -100 0 -20 0 {lab=en}
N 20 0 120 0 {lab=vcm}
C {iopin.sym} -100 -80 0 1 {name=p1 lab=a}
C {iopin.sym} -100 80 0 1 {name=p2 lab=b}
C {ipin.sym} -100 0 0 0 {name=p3 lab=en}
C {iopin.sym} 120 0 0 0 {name=p4 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
