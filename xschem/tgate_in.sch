v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet_01v8_lvt of 8 um, with the pfet under 3 kOhm
over 0.4 to 1.4 V at ss, -40 C, 1.62 V} -100 -190 0 0 0.22 0.22 {}
T {pfet_01v8_lvt at its minimum L, because pfet_01v8
leaves a dead band near 1 V at ss, -40 C.
About 1.5 times the nfet, which flattens
the worst point just above mid-rail} 120 110 0 0 0.22 0.22 {}
N -100 -80 20 -80 {lab=a}
N 20 -80 320 -80 {lab=a}
N 20 -80 20 -30 {lab=a}
N 320 -80 320 -30 {lab=a}
N -100 80 20 80 {lab=b}
N 20 80 320 80 {lab=b}
N 20 30 20 80 {lab=b}
N 320 30 320 80 {lab=b}
N -100 0 -20 0 {lab=en}
N 360 0 440 0 {lab=enb}
N 20 0 110 0 {lab=vss}
N 230 0 320 0 {lab=vdd}
C {iopin.sym} -100 -80 0 1 {name=p1 lab=a}
C {iopin.sym} -100 80 0 1 {name=p2 lab=b}
C {ipin.sym} -100 0 0 0 {name=p3 lab=en}
C {ipin.sym} 440 0 0 1 {name=p4 lab=enb}
C {iopin.sym} -100 160 0 1 {name=p5 lab=vdd}
C {iopin.sym} -100 200 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 1 {name=M2 L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 110 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
