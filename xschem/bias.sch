v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror of M_ref, 10 uA} 350 -420 0 1 0.22 0.22 {}
T {vbnc diode, narrow so sa sits
near 0.51 V, 10 uA
vbnc at 1.25 V (tt)} 350 -120 0 1 0.22 0.22 {}
T {10 uA at 1.35 uA per square
iref at 0.60 V (tt)} 1040 -420 0 0 0.22 0.22 {}
T {mirror of M_ref, 10 uA} 1480 -420 0 0 0.22 0.22 {}
T {vbn diode, 10 uA at 2.2 uA
per square as the OTA tail
vbn at 0.68 V (tt)} 1480 -120 0 0 0.22 0.22 {}
T {vbp diode, 10 uA, the folding
sources are 10.7 times it
vbp at 0.48 V (tt)} 1920 -420 0 0 0.22 0.22 {}
T {mirror of M_nb
10 uA into M_pb} 1920 -120 0 0 0.22 0.22 {}
T {vbpc diode, lvt so the fold
nodes sit near 1.28 V
vbpc at 0.58 V (tt)} 2360 -420 0 0 0.22 0.22 {}
T {mirror of M_nb
10 uA into M_pbc} 2360 -120 0 0 0.22 0.22 {}
N 120 -500 460 -500 {lab=vdd}
N 460 -500 940 -500 {lab=vdd}
N 940 -500 1380 -500 {lab=vdd}
N 1380 -500 1820 -500 {lab=vdd}
N 1820 -500 2260 -500 {lab=vdd}
N 460 -500 460 -430 {lab=vdd}
N 940 -500 940 -430 {lab=vdd}
N 1380 -500 1380 -430 {lab=vdd}
N 1820 -500 1820 -430 {lab=vdd}
N 2260 -500 2260 -430 {lab=vdd}
N 120 0 460 0 {lab=vss}
N 460 0 1380 0 {lab=vss}
N 1380 0 1820 0 {lab=vss}
N 1820 0 2260 0 {lab=vss}
N 460 0 460 -70 {lab=vss}
N 1380 0 1380 -70 {lab=vss}
N 1820 0 1820 -70 {lab=vss}
N 2260 0 2260 -70 {lab=vss}
N 500 -400 880 -400 {lab=iref}
N 900 -400 880 -400 {lab=iref}
N 880 -400 880 -340 {lab=iref}
N 880 -340 940 -340 {lab=iref}
N 940 -370 940 -340 {lab=iref}
N 940 -340 940 -320 {lab=iref}
N 940 -320 940 -250 {lab=iref}
N 940 -250 1000 -250 {lab=iref}
N 1340 -400 1340 -320 {lab=iref}
N 1340 -320 940 -320 {lab=iref}
N 460 -370 460 -250 {lab=vbnc}
N 460 -250 460 -160 {lab=vbnc}
N 460 -160 460 -130 {lab=vbnc}
N 500 -100 520 -100 {lab=vbnc}
N 520 -100 520 -160 {lab=vbnc}
N 520 -160 460 -160 {lab=vbnc}
N 460 -250 400 -250 {lab=vbnc}
N 1380 -370 1380 -250 {lab=vbn}
N 1380 -250 1380 -190 {lab=vbn}
N 1380 -190 1380 -160 {lab=vbn}
N 1380 -160 1380 -130 {lab=vbn}
N 1340 -100 1320 -100 {lab=vbn}
N 1320 -100 1320 -160 {lab=vbn}
N 1320 -160 1380 -160 {lab=vbn}
N 1780 -100 1760 -100 {lab=vbn}
N 1760 -100 1760 -190 {lab=vbn}
N 1760 -190 1380 -190 {lab=vbn}
N 1380 -250 1440 -250 {lab=vbn}
N 2220 -100 2190 -100 {lab=vbn}
N 1820 -370 1820 -340 {lab=vbp}
N 1820 -340 1820 -250 {lab=vbp}
N 1820 -250 1820 -130 {lab=vbp}
N 1780 -400 1760 -400 {lab=vbp}
N 1760 -400 1760 -340 {lab=vbp}
N 1760 -340 1820 -340 {lab=vbp}
N 1820 -250 1880 -250 {lab=vbp}
N 2260 -370 2260 -340 {lab=vbpc}
N 2260 -340 2260 -250 {lab=vbpc}
N 2260 -250 2260 -130 {lab=vbpc}
N 2220 -400 2200 -400 {lab=vbpc}
N 2200 -400 2200 -340 {lab=vbpc}
N 2200 -340 2260 -340 {lab=vbpc}
N 2260 -250 2320 -250 {lab=vbpc}
N 460 -400 420 -400 {lab=vdd}
N 940 -400 980 -400 {lab=vdd}
N 1380 -400 1420 -400 {lab=vdd}
N 1820 -400 1860 -400 {lab=vdd}
N 2260 -400 2300 -400 {lab=vdd}
N 460 -100 420 -100 {lab=vss}
N 1380 -100 1420 -100 {lab=vss}
N 1820 -100 1860 -100 {lab=vss}
N 2260 -100 2300 -100 {lab=vss}
C {iopin.sym} 120 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} 120 0 0 1 {name=p2 lab=vss}
C {iopin.sym} 1000 -250 0 0 {name=p3 lab=iref}
C {opin.sym} 1440 -250 0 0 {name=p4 lab=vbn}
C {opin.sym} 400 -250 0 1 {name=p5 lab=vbnc}
C {opin.sym} 1880 -250 0 0 {name=p6 lab=vbp}
C {opin.sym} 2320 -250 0 0 {name=p7 lab=vbpc}
C {sky130_fd_pr/pfet_01v8.sym} 920 -400 0 0 {name=M_ref L=1 W=7.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -400 0 0 {name=M_pn L=1 W=7.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 1 {name=M_pnc L=1 W=7.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -100 0 0 {name=M_nb L=2 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 1 {name=M_nnc L=2 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M_np L=2 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -100 0 0 {name=M_npc L=2 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M_pb L=1 W=2.47 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -400 0 0 {name=M_pbc L=2 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -400 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -400 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2190 -100 0 0 {name=l10 sig_type=std_logic lab=vbn}
