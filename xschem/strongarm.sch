v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRECHARGE} 140 -170 0 0 0.5 0.5 {}
T {resets all four inner nodes to vdd while clk is low,
at half width on x_m and x_p, which carry no output load} 140 -120 0 0 0.22 0.22 {}
T {REGENERATIVE LATCH} 560 -170 0 0 0.5 0.5 {}
T {near minimum, so the
latch regenerates in
some tens of ps} 1160 350 0 0 0.22 0.22 {}
T {INPUT PAIR AND TAIL} 140 500 0 0 0.5 0.5 {}
T {pair and tail kept small to load each OTA
output by a few fF. The comparator offset
is divided by the OTA gain during calibration} 1160 600 0 0 0.22 0.22 {}
T {SR LATCH} 1700 -170 0 0 0.5 0.5 {}
T {inverters keep the latch state off out_m and out_p,
whose load must not depend on the last decision.
Smallest kit cells, they only hold the decision} 1700 -120 0 0 0.22 0.22 {}
T {wire estimates} 1560 560 0 0 0.22 0.22 {}
N 40 0 220 0 {lab=vdd}
N 220 0 420 0 {lab=vdd}
N 420 0 660 0 {lab=vdd}
N 660 0 1020 0 {lab=vdd}
N 1020 0 1260 0 {lab=vdd}
N 1260 0 1420 0 {lab=vdd}
N 220 0 220 110 {lab=vdd}
N 420 0 420 110 {lab=vdd}
N 660 0 660 110 {lab=vdd}
N 1020 0 1020 110 {lab=vdd}
N 1260 0 1260 110 {lab=vdd}
N 1420 0 1420 110 {lab=vdd}
N 40 920 820 920 {lab=vss}
N 40 800 100 800 {lab=clk}
N 100 800 780 800 {lab=clk}
N 100 50 100 800 {lab=clk}
N 100 50 180 50 {lab=clk}
N 180 50 380 50 {lab=clk}
N 380 50 1220 50 {lab=clk}
N 1220 50 1380 50 {lab=clk}
N 180 50 180 140 {lab=clk}
N 380 50 380 140 {lab=clk}
N 1220 50 1220 140 {lab=clk}
N 1380 50 1380 140 {lab=clk}
N 660 170 660 230 {lab=out_m}
N 660 230 660 330 {lab=out_m}
N 420 170 420 230 {lab=out_m}
N 420 230 660 230 {lab=out_m}
N 660 230 940 230 {lab=out_m}
N 940 140 940 230 {lab=out_m}
N 940 230 940 360 {lab=out_m}
N 940 140 980 140 {lab=out_m}
N 940 360 980 360 {lab=out_m}
N 1020 170 1020 270 {lab=out_p}
N 1020 270 1020 330 {lab=out_p}
N 1260 170 1260 270 {lab=out_p}
N 1260 270 1020 270 {lab=out_p}
N 1020 270 600 270 {lab=out_p}
N 600 140 600 270 {lab=out_p}
N 600 270 600 360 {lab=out_p}
N 600 140 620 140 {lab=out_p}
N 600 360 620 360 {lab=out_p}
N 660 390 660 490 {lab=x_m}
N 660 490 660 590 {lab=x_m}
N 220 170 220 490 {lab=x_m}
N 220 490 660 490 {lab=x_m}
N 1020 390 1020 490 {lab=x_p}
N 1020 490 1020 590 {lab=x_p}
N 1420 170 1420 490 {lab=x_p}
N 1420 490 1020 490 {lab=x_p}
N 40 620 620 620 {lab=inp}
N 40 880 920 880 {lab=inn}
N 920 880 920 620 {lab=inn}
N 920 620 980 620 {lab=inn}
N 660 650 660 690 {lab=tail}
N 660 690 820 690 {lab=tail}
N 1020 650 1020 690 {lab=tail}
N 1020 690 820 690 {lab=tail}
N 820 690 820 770 {lab=tail}
N 820 830 820 920 {lab=vss}
N 220 140 260 140 {lab=vdd}
N 420 140 460 140 {lab=vdd}
N 660 140 700 140 {lab=vdd}
N 1020 140 1060 140 {lab=vdd}
N 1260 140 1300 140 {lab=vdd}
N 1420 140 1460 140 {lab=vdd}
N 660 360 700 360 {lab=vss}
N 1020 360 1060 360 {lab=vss}
N 660 620 700 620 {lab=vss}
N 1020 620 1060 620 {lab=vss}
N 820 800 860 800 {lab=vss}
N 940 230 1600 230 {lab=out_m}
N 1600 230 1720 230 {lab=out_m}
N 1260 270 1500 270 {lab=out_p}
N 1500 270 1500 460 {lab=out_p}
N 1500 460 1600 460 {lab=out_p}
N 1600 460 1720 460 {lab=out_p}
N 1800 230 1940 230 {lab=set}
N 1800 460 1940 460 {lab=reset}
N 2060 480 2090 480 {lab=q}
N 2090 480 2240 480 {lab=q}
N 2090 480 2090 360 {lab=q}
N 2090 360 1920 360 {lab=q}
N 1920 360 1920 270 {lab=q}
N 1920 270 1940 270 {lab=q}
N 2060 250 2110 250 {lab=qb}
N 2110 250 2110 230 {lab=qb}
N 2110 230 2240 230 {lab=qb}
N 2110 250 2110 400 {lab=qb}
N 2110 400 1900 400 {lab=qb}
N 1900 400 1900 500 {lab=qb}
N 1900 500 1940 500 {lab=qb}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 920 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 620 0 0 {name=p3 lab=inp}
C {ipin.sym} 40 880 0 0 {name=p4 lab=inn}
C {ipin.sym} 40 800 0 0 {name=p5 lab=clk}
C {opin.sym} 2240 480 0 0 {name=p6 lab=q}
C {opin.sym} 2240 230 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 140 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 140 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 140 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 140 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 360 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 620 0 0 {name=M1 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=M2 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M0 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 140 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 140 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 140 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 140 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 140 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 140 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 360 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 360 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 620 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 620 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l11 sig_type=std_logic lab=vss}
C {capa.sym} 1600 260 0 0 {name=Cwire_out_m m=1 value=2f}
C {lab_pin.sym} 1600 290 0 0 {name=l12 sig_type=std_logic lab=vss}
C {capa.sym} 1600 490 0 0 {name=Cwire_out_p m=1 value=2f}
C {lab_pin.sym} 1600 520 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 1760 230 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1760 460 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 2000 250 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 2000 480 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 900 230 0 0 {name=l14 sig_type=std_logic lab=out_m}
C {lab_wire.sym} 880 270 0 0 {name=l15 sig_type=std_logic lab=out_p}
C {lab_wire.sym} 400 490 0 0 {name=l16 sig_type=std_logic lab=x_m}
C {lab_wire.sym} 1300 490 0 0 {name=l17 sig_type=std_logic lab=x_p}
C {lab_wire.sym} 760 690 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1870 230 0 0 {name=l19 sig_type=std_logic lab=set}
C {lab_wire.sym} 1870 460 0 0 {name=l20 sig_type=std_logic lab=reset}
