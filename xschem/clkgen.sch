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
C {sky130_stdcells/inv_1.sym} -240 -700 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -280 -700 0 0 {name=l3 lab=clock_n}
C {lab_pin.sym} -200 -700 0 1 {name=l4 lab=clock}
C {sky130_stdcells/inv_1.sym} -400 -600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 -600 0 0 {name=l5 lab=cal}
C {lab_pin.sym} -360 -600 0 1 {name=l6 lab=cal_n}
T {cal reaches p1e only through a latch open in the sample phase, so p1e never rises into p2} -600 -540 0 0 0.3 0.3 {}
C {sky130_stdcells/dlxtp_1.sym} -150 -600 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -240 -610 0 0 {name=l7 lab=cal}
C {lab_pin.sym} -240 -590 0 0 {name=l8 lab=sample}
C {lab_pin.sym} -60 -610 0 1 {name=l9 lab=cal_held}
T {NON-OVERLAP LATCH} -600 -460 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} -380 -400 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 -420 0 0 {name=l10 lab=clock_n}
C {lab_pin.sym} -440 -380 0 0 {name=l11 lab=hold_back}
C {lab_pin.sym} -320 -400 0 1 {name=l12 lab=sample}
C {sky130_stdcells/nor2_1.sym} -380 -250 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 -270 0 0 {name=l13 lab=clock}
C {lab_pin.sym} -440 -230 0 0 {name=l14 lab=sample_back}
C {lab_pin.sym} -320 -250 0 1 {name=l15 lab=hold}
T {feedback from the driven cm1 and cm2 lines sets the non-overlap at the outputs} -600 -160 0 0 0.3 0.3 {}
T {an inv_1 charging a MIM capacitor gives the delay, mostly on the falling edge that matters} -600 -140 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -100 -400 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 -400 0 0 {name=l16 lab=cm2}
C {lab_pin.sym} -60 -400 0 1 {name=l17 lab=hold_guard_ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=Chold_guard model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -370 0 0 {name=l18 lab=hold_guard_ramp}
C {lab_pin.sym} 0 -310 0 0 {name=l19 lab=vss}
C {sky130_stdcells/inv_1.sym} 100 -400 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 -400 0 0 {name=l20 lab=hold_guard_ramp}
C {lab_pin.sym} 140 -400 0 1 {name=l21 lab=hold_back}
C {sky130_stdcells/inv_1.sym} -100 -250 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 -250 0 0 {name=l22 lab=cm1}
C {lab_pin.sym} -60 -250 0 1 {name=l23 lab=sample_guard_ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -190 0 0 {name=Csample_guard model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -220 0 0 {name=l24 lab=sample_guard_ramp}
C {lab_pin.sym} 0 -160 0 0 {name=l25 lab=vss}
C {sky130_stdcells/inv_1.sym} 100 -250 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 -250 0 0 {name=l26 lab=sample_guard_ramp}
C {lab_pin.sym} 140 -250 0 1 {name=l27 lab=sample_back}
T {LATE FALLING EDGES} -600 -60 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -100 0 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 0 0 0 {name=l28 lab=sample}
C {lab_pin.sym} -60 0 0 1 {name=l29 lab=sample_delay_ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=Csample_delay model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l30 lab=sample_delay_ramp}
C {lab_pin.sym} 0 90 0 0 {name=l31 lab=vss}
C {sky130_stdcells/inv_1.sym} 100 0 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 0 0 0 {name=l32 lab=sample_delay_ramp}
C {lab_pin.sym} 140 0 0 1 {name=l33 lab=sample_lag}
C {sky130_stdcells/inv_1.sym} -100 100 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 100 0 0 {name=l34 lab=hold}
C {lab_pin.sym} -60 100 0 1 {name=l35 lab=hold_delay_ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=Chold_delay model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l36 lab=hold_delay_ramp}
C {lab_pin.sym} 0 190 0 0 {name=l37 lab=vss}
C {sky130_stdcells/inv_1.sym} 100 100 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 100 0 0 {name=l38 lab=hold_delay_ramp}
C {lab_pin.sym} 140 100 0 1 {name=l39 lab=hold_lag}
T {PHASE LOGIC} -600 240 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} -380 320 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 300 0 0 {name=l40 lab=sample}
C {lab_pin.sym} -440 340 0 0 {name=l41 lab=cal_held}
C {lab_pin.sym} -320 320 0 1 {name=l42 lab=p1e_n}
C {sky130_stdcells/o21ai_1.sym} -380 480 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 440 0 0 {name=l43 lab=sample}
C {lab_pin.sym} -460 480 0 0 {name=l44 lab=sample_lag}
C {lab_pin.sym} -460 520 0 0 {name=l45 lab=cal_n}
C {lab_pin.sym} -300 480 0 1 {name=l46 lab=p1_n}
C {sky130_stdcells/o21ai_1.sym} -380 640 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 600 0 0 {name=l47 lab=hold}
C {lab_pin.sym} -460 640 0 0 {name=l48 lab=hold_lag}
C {lab_pin.sym} -460 680 0 0 {name=l49 lab=cal_n}
C {lab_pin.sym} -300 640 0 1 {name=l50 lab=p2_n}
C {sky130_stdcells/nand2_1.sym} -380 800 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 780 0 0 {name=l51 lab=hold}
C {lab_pin.sym} -440 820 0 0 {name=l52 lab=cal_n}
C {lab_pin.sym} -320 800 0 1 {name=l53 lab=sar_n}
C {sky130_stdcells/a21oi_1.sym} -380 960 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 920 0 0 {name=l54 lab=cal}
C {lab_pin.sym} -460 960 0 0 {name=l55 lab=ota_rst}
C {lab_pin.sym} -460 1000 0 0 {name=l56 lab=p1_d}
C {lab_pin.sym} -300 960 0 1 {name=l57 lab=rst_n}
C {sky130_stdcells/nor2_1.sym} -380 1120 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 1100 0 0 {name=l58 lab=sample}
C {lab_pin.sym} -440 1140 0 0 {name=l59 lab=sample_lag}
C {lab_pin.sym} -320 1120 0 1 {name=l60 lab=cm1_n}
C {sky130_stdcells/nor2_1.sym} -380 1280 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -440 1260 0 0 {name=l61 lab=hold}
C {lab_pin.sym} -440 1300 0 0 {name=l62 lab=hold_lag}
C {lab_pin.sym} -320 1280 0 1 {name=l63 lab=cm2_n}
T {DRIVERS} -100 240 0 0 0.3 0.3 {}
T {rst takes p1 from the inv_1 ahead of p1b, so it follows p1 by one gate} -100 260 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_6.sym} 0 320 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 320 0 0 {name=l64 lab=p1e_n}
C {lab_pin.sym} 40 320 0 1 {name=l65 lab=p1e}
C {sky130_stdcells/inv_1.sym} 0 380 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 380 0 0 {name=l66 lab=p1e_n}
C {lab_pin.sym} 40 380 0 1 {name=l67 lab=p1e_d}
C {sky130_stdcells/inv_1.sym} 160 380 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 380 0 0 {name=l68 lab=p1e_d}
C {lab_pin.sym} 200 380 0 1 {name=l69 lab=p1eb}
C {capa.sym} 340 350 0 0 {name=Cwire_p1e m=1 value=20f}
C {lab_pin.sym} 340 320 0 0 {name=l70 lab=p1e}
C {lab_pin.sym} 340 380 0 0 {name=l71 lab=vss}
C {capa.sym} 420 410 0 0 {name=Cwire_p1eb m=1 value=20f}
C {lab_pin.sym} 420 380 0 0 {name=l72 lab=p1eb}
C {lab_pin.sym} 420 440 0 0 {name=l73 lab=vss}
C {sky130_stdcells/inv_2.sym} 0 480 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 480 0 0 {name=l74 lab=p1_n}
C {lab_pin.sym} 40 480 0 1 {name=l75 lab=p1}
C {sky130_stdcells/inv_1.sym} 0 540 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 540 0 0 {name=l76 lab=p1_n}
C {lab_pin.sym} 40 540 0 1 {name=l77 lab=p1_d}
C {sky130_stdcells/inv_6.sym} 160 540 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 540 0 0 {name=l78 lab=p1_d}
C {lab_pin.sym} 200 540 0 1 {name=l79 lab=p1b}
C {capa.sym} 340 510 0 0 {name=Cwire_p1 m=1 value=20f}
C {lab_pin.sym} 340 480 0 0 {name=l80 lab=p1}
C {lab_pin.sym} 340 540 0 0 {name=l81 lab=vss}
C {capa.sym} 420 570 0 0 {name=Cwire_p1b m=1 value=20f}
C {lab_pin.sym} 420 540 0 0 {name=l82 lab=p1b}
C {lab_pin.sym} 420 600 0 0 {name=l83 lab=vss}
C {sky130_stdcells/inv_6.sym} 0 640 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 640 0 0 {name=l84 lab=p2_n}
C {lab_pin.sym} 40 640 0 1 {name=l85 lab=p2}
C {sky130_stdcells/inv_1.sym} 0 700 0 0 {name=x29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 700 0 0 {name=l86 lab=p2_n}
C {lab_pin.sym} 40 700 0 1 {name=l87 lab=p2_d}
C {sky130_stdcells/inv_6.sym} 160 700 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 700 0 0 {name=l88 lab=p2_d}
C {lab_pin.sym} 200 700 0 1 {name=l89 lab=p2b}
C {capa.sym} 340 670 0 0 {name=Cwire_p2 m=1 value=20f}
C {lab_pin.sym} 340 640 0 0 {name=l90 lab=p2}
C {lab_pin.sym} 340 700 0 0 {name=l91 lab=vss}
C {capa.sym} 420 730 0 0 {name=Cwire_p2b m=1 value=20f}
C {lab_pin.sym} 420 700 0 0 {name=l92 lab=p2b}
C {lab_pin.sym} 420 760 0 0 {name=l93 lab=vss}
C {sky130_stdcells/inv_2.sym} 0 800 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 800 0 0 {name=l94 lab=sar_n}
C {lab_pin.sym} 40 800 0 1 {name=l95 lab=sar}
C {sky130_stdcells/inv_1.sym} 0 860 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 860 0 0 {name=l96 lab=sar_n}
C {lab_pin.sym} 40 860 0 1 {name=l97 lab=sar_d}
C {sky130_stdcells/inv_6.sym} 160 860 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 860 0 0 {name=l98 lab=sar_d}
C {lab_pin.sym} 200 860 0 1 {name=l99 lab=sarb}
C {capa.sym} 340 830 0 0 {name=Cwire_sar m=1 value=20f}
C {lab_pin.sym} 340 800 0 0 {name=l100 lab=sar}
C {lab_pin.sym} 340 860 0 0 {name=l101 lab=vss}
C {capa.sym} 420 890 0 0 {name=Cwire_sarb m=1 value=20f}
C {lab_pin.sym} 420 860 0 0 {name=l102 lab=sarb}
C {lab_pin.sym} 420 920 0 0 {name=l103 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 960 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 960 0 0 {name=l104 lab=rst_n}
C {lab_pin.sym} 40 960 0 1 {name=l105 lab=rst}
C {sky130_stdcells/inv_1.sym} 0 1020 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1020 0 0 {name=l106 lab=rst_n}
C {lab_pin.sym} 40 1020 0 1 {name=l107 lab=rst_d}
C {sky130_stdcells/inv_2.sym} 160 1020 0 0 {name=x36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 1020 0 0 {name=l108 lab=rst_d}
C {lab_pin.sym} 200 1020 0 1 {name=l109 lab=rstb}
C {capa.sym} 340 990 0 0 {name=Cwire_rst m=1 value=20f}
C {lab_pin.sym} 340 960 0 0 {name=l110 lab=rst}
C {lab_pin.sym} 340 1020 0 0 {name=l111 lab=vss}
C {capa.sym} 420 1050 0 0 {name=Cwire_rstb m=1 value=20f}
C {lab_pin.sym} 420 1020 0 0 {name=l112 lab=rstb}
C {lab_pin.sym} 420 1080 0 0 {name=l113 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 1120 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1120 0 0 {name=l114 lab=cm1_n}
C {lab_pin.sym} 40 1120 0 1 {name=l115 lab=cm1}
C {sky130_stdcells/inv_1.sym} 0 1180 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1180 0 0 {name=l116 lab=cm1_n}
C {lab_pin.sym} 40 1180 0 1 {name=l117 lab=cm1_d}
C {sky130_stdcells/inv_2.sym} 160 1180 0 0 {name=x39 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 1180 0 0 {name=l118 lab=cm1_d}
C {lab_pin.sym} 200 1180 0 1 {name=l119 lab=cm1b}
C {capa.sym} 340 1150 0 0 {name=Cwire_cm1 m=1 value=20f}
C {lab_pin.sym} 340 1120 0 0 {name=l120 lab=cm1}
C {lab_pin.sym} 340 1180 0 0 {name=l121 lab=vss}
C {capa.sym} 420 1210 0 0 {name=Cwire_cm1b m=1 value=20f}
C {lab_pin.sym} 420 1180 0 0 {name=l122 lab=cm1b}
C {lab_pin.sym} 420 1240 0 0 {name=l123 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 1280 0 0 {name=x40 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1280 0 0 {name=l124 lab=cm2_n}
C {lab_pin.sym} 40 1280 0 1 {name=l125 lab=cm2}
C {sky130_stdcells/inv_1.sym} 0 1340 0 0 {name=x41 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1340 0 0 {name=l126 lab=cm2_n}
C {lab_pin.sym} 40 1340 0 1 {name=l127 lab=cm2_d}
C {sky130_stdcells/inv_2.sym} 160 1340 0 0 {name=x42 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 1340 0 0 {name=l128 lab=cm2_d}
C {lab_pin.sym} 200 1340 0 1 {name=l129 lab=cm2b}
C {capa.sym} 340 1310 0 0 {name=Cwire_cm2 m=1 value=20f}
C {lab_pin.sym} 340 1280 0 0 {name=l130 lab=cm2}
C {lab_pin.sym} 340 1340 0 0 {name=l131 lab=vss}
C {capa.sym} 420 1370 0 0 {name=Cwire_cm2b m=1 value=20f}
C {lab_pin.sym} 420 1340 0 0 {name=l132 lab=cm2b}
C {lab_pin.sym} 420 1400 0 0 {name=l133 lab=vss}
T {generated by xschem/generate/clkgen.py, edit the script and not this file} -800 -900 0 0 0.3 0.3 {}
