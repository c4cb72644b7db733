v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -660 0 0 {name=p3 lab=inp}
C {ipin.sym} -800 -640 0 0 {name=p4 lab=inn}
C {ipin.sym} -800 -620 0 0 {name=p5 lab=clk}
C {opin.sym} -800 -600 0 0 {name=p6 lab=q}
C {opin.sym} -800 -580 0 0 {name=p7 lab=qb}
T {PRECHARGE} -600 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -560 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l1 lab=out_m}
C {lab_pin.sym} -420 -560 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -380 -590 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -560 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -560 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 1 {name=l5 lab=x_m}
C {lab_pin.sym} -220 -560 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -180 -590 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -180 -560 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l9 lab=x_p}
C {lab_pin.sym} 180 -560 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 220 -590 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -560 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l13 lab=out_p}
C {lab_pin.sym} 380 -560 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 420 -590 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -560 0 1 {name=l16 lab=vdd}
T {REGENERATIVE LATCH} -600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -370 0 1 {name=l17 lab=out_m}
C {lab_pin.sym} -220 -400 0 0 {name=l18 lab=out_p}
C {lab_pin.sym} -180 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -180 -400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} 180 -400 0 0 {name=l22 lab=out_m}
C {lab_pin.sym} 220 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l25 lab=out_m}
C {lab_pin.sym} -220 -250 0 0 {name=l26 lab=out_p}
C {lab_pin.sym} -180 -220 0 1 {name=l27 lab=x_m}
C {lab_pin.sym} -180 -250 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l29 lab=out_p}
C {lab_pin.sym} 180 -250 0 0 {name=l30 lab=out_m}
C {lab_pin.sym} 220 -220 0 1 {name=l31 lab=x_p}
C {lab_pin.sym} 220 -250 0 1 {name=l32 lab=vss}
T {INPUT PAIR AND TAIL} -600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M1 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l33 lab=x_m}
C {lab_pin.sym} -220 -100 0 0 {name=l34 lab=inp}
C {lab_pin.sym} -180 -70 0 1 {name=l35 lab=tail}
C {lab_pin.sym} -180 -100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l37 lab=x_p}
C {lab_pin.sym} 180 -100 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 220 -70 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 220 -100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M0 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l41 lab=tail}
C {lab_pin.sym} -20 50 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 80 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l44 lab=vss}
C {capa.sym} 600 -400 0 0 {name=Cwire_out_m m=1 value=2f}
C {lab_pin.sym} 600 -430 0 0 {name=l45 lab=out_m}
C {lab_pin.sym} 600 -370 0 0 {name=l46 lab=vss}
C {capa.sym} 700 -400 0 0 {name=Cwire_out_p m=1 value=2f}
C {lab_pin.sym} 700 -430 0 0 {name=l47 lab=out_p}
C {lab_pin.sym} 700 -370 0 0 {name=l48 lab=vss}
T {SR LATCH} -600 160 0 0 0.3 0.3 {}
T {inverters keep the state of the latch off out_m and out_p, whose load must not depend on the last decision} -600 180 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -400 260 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 260 0 0 {name=l49 lab=out_m}
C {lab_pin.sym} -360 260 0 1 {name=l50 lab=set}
C {sky130_stdcells/inv_1.sym} -400 360 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 360 0 0 {name=l51 lab=out_p}
C {lab_pin.sym} -360 360 0 1 {name=l52 lab=reset}
C {sky130_stdcells/nor2_1.sym} -100 260 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -160 240 0 0 {name=l53 lab=reset}
C {lab_pin.sym} -160 280 0 0 {name=l54 lab=qb}
C {lab_pin.sym} -40 260 0 1 {name=l55 lab=q}
C {sky130_stdcells/nor2_1.sym} -100 400 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -160 380 0 0 {name=l56 lab=set}
C {lab_pin.sym} -160 420 0 0 {name=l57 lab=q}
C {lab_pin.sym} -40 400 0 1 {name=l58 lab=qb}
T {generated by xschem/generate/strongarm.py, edit the script and not this file} -800 -900 0 0 0.3 0.3 {}
