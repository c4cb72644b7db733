v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1180 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1160 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -1140 0 0 {name=p4 lab=cal}
C {ipin.sym} -600 -1120 0 0 {name=p5 lab=ota_rst}
C {opin.sym} -600 -1100 0 0 {name=p6 lab=p1}
C {opin.sym} -600 -1080 0 0 {name=p7 lab=p1b}
C {opin.sym} -600 -1060 0 0 {name=p8 lab=p1e}
C {opin.sym} -600 -1040 0 0 {name=p9 lab=p1eb}
C {opin.sym} -600 -1020 0 0 {name=p10 lab=p2}
C {opin.sym} -600 -1000 0 0 {name=p11 lab=p2b}
C {opin.sym} -600 -980 0 0 {name=p12 lab=rst}
C {opin.sym} -600 -960 0 0 {name=p13 lab=rstb}
C {opin.sym} -600 -940 0 0 {name=p14 lab=cm1}
C {opin.sym} -600 -920 0 0 {name=p15 lab=cm1b}
C {opin.sym} -600 -900 0 0 {name=p16 lab=cm2}
C {opin.sym} -600 -880 0 0 {name=p17 lab=cm2b}
C {opin.sym} -600 -860 0 0 {name=p18 lab=sar}
C {opin.sym} -600 -840 0 0 {name=p19 lab=sarb}
T {INPUT CLOCK AND CAL} -600 -760 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -400 -700 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 -700 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -360 -700 0 1 {name=l2 lab=clock_n}
C {sky130_stdcells/inv_1.sym} -400 -600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 -600 0 0 {name=l3 lab=cal}
C {lab_pin.sym} -360 -600 0 1 {name=l4 lab=cal_n}
T {p1e holds itself high while cal or clk is high, so cal never raises it into p2 and never lets it dip} -600 -540 0 0 0.3 0.3 {}
C {sky130_stdcells/o21a_1.sym} -150 -600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -230 -640 0 0 {name=l5 lab=cal}
C {lab_pin.sym} -230 -600 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -230 -560 0 0 {name=l7 lab=p1e}
C {lab_pin.sym} -70 -600 0 1 {name=l8 lab=p1e_held}
T {NON-OVERLAP LATCH} -600 -460 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} -380 -400 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 -420 0 0 {name=l9 lab=clock_n}
C {lab_pin.sym} -440 -380 0 0 {name=l10 lab=hold_back}
C {lab_pin.sym} -320 -400 0 1 {name=l11 lab=sample}
C {sky130_stdcells/nor2_1.sym} -380 -250 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 -270 0 0 {name=l12 lab=clk}
C {lab_pin.sym} -440 -230 0 0 {name=l13 lab=sample_back}
C {lab_pin.sym} -320 -250 0 1 {name=l14 lab=hold}
T {feedback from the driven cm1b and cm2b lines sets the non-overlap at the outputs} -600 -160 0 0 0.3 0.3 {}
T {an inv_1 discharging a MIM capacitor gives the delay on the falling edge that releases the latch} -600 -140 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -100 -400 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 -400 0 0 {name=l15 lab=cm2b}
C {lab_pin.sym} -60 -400 0 1 {name=l16 lab=hold_back}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=Chold_back model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -370 0 0 {name=l17 lab=hold_back}
C {lab_pin.sym} 0 -310 0 0 {name=l18 lab=vss}
C {sky130_stdcells/inv_1.sym} -100 -250 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 -250 0 0 {name=l19 lab=cm1b}
C {lab_pin.sym} -60 -250 0 1 {name=l20 lab=sample_back}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -190 0 0 {name=Csample_back model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -220 0 0 {name=l21 lab=sample_back}
C {lab_pin.sym} 0 -160 0 0 {name=l22 lab=vss}
T {LATE FALLING EDGES} -600 -60 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -100 0 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 0 0 0 {name=l23 lab=sample}
C {lab_pin.sym} -60 0 0 1 {name=l24 lab=sample_lag_ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=Csample_lag_ramp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l25 lab=sample_lag_ramp}
C {lab_pin.sym} 0 90 0 0 {name=l26 lab=vss}
C {sky130_stdcells/inv_1.sym} 100 0 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 0 0 0 {name=l27 lab=sample_lag_ramp}
C {lab_pin.sym} 140 0 0 1 {name=l28 lab=sample_lag}
C {sky130_stdcells/inv_1.sym} -100 100 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 100 0 0 {name=l29 lab=hold}
C {lab_pin.sym} -60 100 0 1 {name=l30 lab=hold_lag_ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=Chold_lag_ramp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l31 lab=hold_lag_ramp}
C {lab_pin.sym} 0 190 0 0 {name=l32 lab=vss}
C {sky130_stdcells/inv_1.sym} 100 100 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 100 0 0 {name=l33 lab=hold_lag_ramp}
C {lab_pin.sym} 140 100 0 1 {name=l34 lab=hold_lag}
T {PHASE LOGIC} -600 240 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_2.sym} -380 320 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 300 0 0 {name=l35 lab=sample}
C {lab_pin.sym} -440 340 0 0 {name=l36 lab=p1e_held}
C {lab_pin.sym} -320 320 0 1 {name=l37 lab=p1e_n}
C {sky130_stdcells/o21ai_1.sym} -380 480 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 440 0 0 {name=l38 lab=sample}
C {lab_pin.sym} -460 480 0 0 {name=l39 lab=sample_lag}
C {lab_pin.sym} -460 520 0 0 {name=l40 lab=cal_n}
C {lab_pin.sym} -300 480 0 1 {name=l41 lab=p1_n}
C {sky130_stdcells/o21ai_1.sym} -380 640 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 600 0 0 {name=l42 lab=hold}
C {lab_pin.sym} -460 640 0 0 {name=l43 lab=hold_lag}
C {lab_pin.sym} -460 680 0 0 {name=l44 lab=cal_n}
C {lab_pin.sym} -300 640 0 1 {name=l45 lab=p2_n}
C {sky130_stdcells/nand2_1.sym} -380 800 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 780 0 0 {name=l46 lab=hold}
C {lab_pin.sym} -440 820 0 0 {name=l47 lab=cal_n}
C {lab_pin.sym} -320 800 0 1 {name=l48 lab=sar_n}
C {sky130_stdcells/a21oi_1.sym} -380 960 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 920 0 0 {name=l49 lab=cal}
C {lab_pin.sym} -460 960 0 0 {name=l50 lab=ota_rst}
C {lab_pin.sym} -460 1000 0 0 {name=l51 lab=p1_d}
C {lab_pin.sym} -300 960 0 1 {name=l52 lab=rst_n}
C {sky130_stdcells/nor2_1.sym} -380 1120 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 1100 0 0 {name=l53 lab=sample}
C {lab_pin.sym} -440 1140 0 0 {name=l54 lab=sample_lag}
C {lab_pin.sym} -320 1120 0 1 {name=l55 lab=cm1_n}
C {sky130_stdcells/nor2_1.sym} -380 1280 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 1260 0 0 {name=l56 lab=hold}
C {lab_pin.sym} -440 1300 0 0 {name=l57 lab=hold_lag}
C {lab_pin.sym} -320 1280 0 1 {name=l58 lab=cm2_n}
T {DRIVERS} -100 240 0 0 0.3 0.3 {}
T {rst takes p1 from the inverter ahead of p1b, so it follows p1 by one gate} -100 260 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_8.sym} 0 320 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 320 0 0 {name=l59 lab=p1e_n}
C {lab_pin.sym} 40 320 0 1 {name=l60 lab=p1e}
C {sky130_stdcells/inv_2.sym} 0 380 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 380 0 0 {name=l61 lab=p1e_n}
C {lab_pin.sym} 40 380 0 1 {name=l62 lab=p1e_d}
C {sky130_stdcells/inv_2.sym} 160 380 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 380 0 0 {name=l63 lab=p1e_d}
C {lab_pin.sym} 200 380 0 1 {name=l64 lab=p1eb}
C {capa.sym} 340 350 0 0 {name=Cwire_p1e m=1 value=20f}
C {lab_pin.sym} 340 320 0 0 {name=l65 lab=p1e}
C {lab_pin.sym} 340 380 0 0 {name=l66 lab=vss}
C {capa.sym} 420 410 0 0 {name=Cwire_p1eb m=1 value=20f}
C {lab_pin.sym} 420 380 0 0 {name=l67 lab=p1eb}
C {lab_pin.sym} 420 440 0 0 {name=l68 lab=vss}
C {sky130_stdcells/inv_4.sym} 0 480 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 480 0 0 {name=l69 lab=p1_n}
C {lab_pin.sym} 40 480 0 1 {name=l70 lab=p1}
C {sky130_stdcells/inv_4.sym} 0 540 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 540 0 0 {name=l71 lab=p1_n}
C {lab_pin.sym} 40 540 0 1 {name=l72 lab=p1_d}
C {sky130_stdcells/inv_6.sym} 160 540 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 540 0 0 {name=l73 lab=p1_d}
C {lab_pin.sym} 200 540 0 1 {name=l74 lab=p1b}
C {capa.sym} 340 510 0 0 {name=Cwire_p1 m=1 value=20f}
C {lab_pin.sym} 340 480 0 0 {name=l75 lab=p1}
C {lab_pin.sym} 340 540 0 0 {name=l76 lab=vss}
C {capa.sym} 420 570 0 0 {name=Cwire_p1b m=1 value=20f}
C {lab_pin.sym} 420 540 0 0 {name=l77 lab=p1b}
C {lab_pin.sym} 420 600 0 0 {name=l78 lab=vss}
C {sky130_stdcells/inv_6.sym} 0 640 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 640 0 0 {name=l79 lab=p2_n}
C {lab_pin.sym} 40 640 0 1 {name=l80 lab=p2}
C {sky130_stdcells/inv_2.sym} 0 700 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 700 0 0 {name=l81 lab=p2_n}
C {lab_pin.sym} 40 700 0 1 {name=l82 lab=p2_d}
C {sky130_stdcells/inv_6.sym} 160 700 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 700 0 0 {name=l83 lab=p2_d}
C {lab_pin.sym} 200 700 0 1 {name=l84 lab=p2b}
C {capa.sym} 340 670 0 0 {name=Cwire_p2 m=1 value=20f}
C {lab_pin.sym} 340 640 0 0 {name=l85 lab=p2}
C {lab_pin.sym} 340 700 0 0 {name=l86 lab=vss}
C {capa.sym} 420 730 0 0 {name=Cwire_p2b m=1 value=20f}
C {lab_pin.sym} 420 700 0 0 {name=l87 lab=p2b}
C {lab_pin.sym} 420 760 0 0 {name=l88 lab=vss}
C {sky130_stdcells/inv_4.sym} 0 800 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 800 0 0 {name=l89 lab=sar_n}
C {lab_pin.sym} 40 800 0 1 {name=l90 lab=sar}
C {sky130_stdcells/inv_4.sym} 0 860 0 0 {name=x29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 860 0 0 {name=l91 lab=sar_n}
C {lab_pin.sym} 40 860 0 1 {name=l92 lab=sar_d}
C {sky130_stdcells/inv_6.sym} 160 860 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 860 0 0 {name=l93 lab=sar_d}
C {lab_pin.sym} 200 860 0 1 {name=l94 lab=sarb}
C {capa.sym} 340 830 0 0 {name=Cwire_sar m=1 value=20f}
C {lab_pin.sym} 340 800 0 0 {name=l95 lab=sar}
C {lab_pin.sym} 340 860 0 0 {name=l96 lab=vss}
C {capa.sym} 420 890 0 0 {name=Cwire_sarb m=1 value=20f}
C {lab_pin.sym} 420 860 0 0 {name=l97 lab=sarb}
C {lab_pin.sym} 420 920 0 0 {name=l98 lab=vss}
C {sky130_stdcells/inv_2.sym} 0 960 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 960 0 0 {name=l99 lab=rst_n}
C {lab_pin.sym} 40 960 0 1 {name=l100 lab=rst}
C {sky130_stdcells/inv_2.sym} 0 1020 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1020 0 0 {name=l101 lab=rst_n}
C {lab_pin.sym} 40 1020 0 1 {name=l102 lab=rst_d}
C {sky130_stdcells/inv_4.sym} 160 1020 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 1020 0 0 {name=l103 lab=rst_d}
C {lab_pin.sym} 200 1020 0 1 {name=l104 lab=rstb}
C {capa.sym} 340 990 0 0 {name=Cwire_rst m=1 value=20f}
C {lab_pin.sym} 340 960 0 0 {name=l105 lab=rst}
C {lab_pin.sym} 340 1020 0 0 {name=l106 lab=vss}
C {capa.sym} 420 1050 0 0 {name=Cwire_rstb m=1 value=20f}
C {lab_pin.sym} 420 1020 0 0 {name=l107 lab=rstb}
C {lab_pin.sym} 420 1080 0 0 {name=l108 lab=vss}
C {sky130_stdcells/inv_2.sym} 0 1120 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1120 0 0 {name=l109 lab=cm1_n}
C {lab_pin.sym} 40 1120 0 1 {name=l110 lab=cm1}
C {sky130_stdcells/inv_2.sym} 0 1180 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1180 0 0 {name=l111 lab=cm1_n}
C {lab_pin.sym} 40 1180 0 1 {name=l112 lab=cm1_d}
C {sky130_stdcells/inv_4.sym} 160 1180 0 0 {name=x36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 1180 0 0 {name=l113 lab=cm1_d}
C {lab_pin.sym} 200 1180 0 1 {name=l114 lab=cm1b}
C {capa.sym} 340 1150 0 0 {name=Cwire_cm1 m=1 value=20f}
C {lab_pin.sym} 340 1120 0 0 {name=l115 lab=cm1}
C {lab_pin.sym} 340 1180 0 0 {name=l116 lab=vss}
C {capa.sym} 420 1210 0 0 {name=Cwire_cm1b m=1 value=20f}
C {lab_pin.sym} 420 1180 0 0 {name=l117 lab=cm1b}
C {lab_pin.sym} 420 1240 0 0 {name=l118 lab=vss}
C {sky130_stdcells/inv_2.sym} 0 1280 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1280 0 0 {name=l119 lab=cm2_n}
C {lab_pin.sym} 40 1280 0 1 {name=l120 lab=cm2}
C {sky130_stdcells/inv_2.sym} 0 1340 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1340 0 0 {name=l121 lab=cm2_n}
C {lab_pin.sym} 40 1340 0 1 {name=l122 lab=cm2_d}
C {sky130_stdcells/inv_4.sym} 160 1340 0 0 {name=x39 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 1340 0 0 {name=l123 lab=cm2_d}
C {lab_pin.sym} 200 1340 0 1 {name=l124 lab=cm2b}
C {capa.sym} 340 1310 0 0 {name=Cwire_cm2 m=1 value=20f}
C {lab_pin.sym} 340 1280 0 0 {name=l125 lab=cm2}
C {lab_pin.sym} 340 1340 0 0 {name=l126 lab=vss}
C {capa.sym} 420 1370 0 0 {name=Cwire_cm2b m=1 value=20f}
C {lab_pin.sym} 420 1340 0 0 {name=l127 lab=cm2b}
C {lab_pin.sym} 420 1400 0 0 {name=l128 lab=vss}
T {generated by xschem/generate/clkgen.py, edit the script and not this file} -800 -900 0 0 0.3 0.3 {}
