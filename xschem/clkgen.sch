v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NON-OVERLAP LATCH} 600 -200 0 0 0.5 0.5 {}
T {guard: its discharge through the inv_1
releases the other half and sets the
non-overlap. Fed from the driven cm2b
to hold the non-overlap at the switches} 620 170 0 0 0.22 0.22 {}
T {holds p1e high while cal or clk is high,
so a late cal edge never raises p1e in p2} 700 400 0 0 0.22 0.22 {}
T {guard, as Chold_back, fed from cm1b} 620 950 0 0 0.22 0.22 {}
T {LATE FALLING EDGES} 1060 -200 0 0 0.5 0.5 {}
T {lag: p1, cm1 and rst fall after p1e} 1080 210 0 0 0.22 0.22 {}
T {lag: p2 and cm2 fall after sar} 1080 990 0 0 0.22 0.22 {}
T {PHASE LOGIC} 1940 -200 0 0 0.5 0.5 {}
T {cal holds p1, p2 and sar low and hands rst to ota_rst.
Smallest gates, but nor2_2 for p1e, which drives an inv_8} 1940 -150 0 0 0.22 0.22 {}
T {rst follows p1 by one gate} 1840 660 0 0 0.22 0.22 {}
T {DRIVERS} 2300 -200 0 0 0.5 0.5 {}
T {true line through one inverter, complement through a pre-driver and a second one.
Sized at ss_cold for the edge and skew limits, with the loads named} 2300 -150 0 0 0.22 0.22 {}
T {four top-plate sw_vcm, p1eb only its wire} 2460 -40 0 0 0.22 0.22 {}
T {four tgate_in input switches} 2460 160 0 0 0.22 0.22 {}
T {eight small CMFB gates} 2460 360 0 0 0.22 0.22 {}
T {four OTA reset gates} 2460 560 0 0 0.22 0.22 {}
T {two sw_vcm and two tgate_fb} 2460 760 0 0 0.22 0.22 {}
T {eight small CMFB gates} 2460 960 0 0 0.22 0.22 {}
T {two tgate_fb SAR switches} 2460 1160 0 0 0.22 0.22 {}
T {wire estimates} 2840 -60 0 0 0.22 0.22 {}
N 0 340 560 340 {lab=clk}
N 560 340 620 340 {lab=clk}
N 560 -40 560 740 {lab=clk}
N 560 -40 660 -40 {lab=clk}
N 560 740 840 740 {lab=clk}
N 0 560 2000 560 {lab=cal}
N 600 560 600 300 {lab=cal}
N 600 300 620 300 {lab=cal}
N 640 560 640 500 {lab=cal}
N 640 500 660 500 {lab=cal}
N 0 600 2000 600 {lab=ota_rst}
N 740 -40 840 -40 {lab=clock_n}
N 720 60 800 60 {lab=hold_back}
N 800 0 800 90 {lab=hold_back}
N 800 0 840 0 {lab=hold_back}
N 960 -20 2020 -20 {lab=sample}
N 780 340 1500 340 {lab=p1e_held}
N 1500 340 1500 20 {lab=p1e_held}
N 1500 20 2020 20 {lab=p1e_held}
N 740 500 1760 500 {lab=cal_n}
N 720 840 800 840 {lab=sample_back}
N 800 780 800 870 {lab=sample_back}
N 800 780 840 780 {lab=sample_back}
N 960 760 2000 760 {lab=hold}
N 1060 -20 1060 100 {lab=sample}
N 1060 100 1100 100 {lab=sample}
N 1180 100 1220 100 {lab=sample_lag_ramp}
N 1220 100 1340 100 {lab=sample_lag_ramp}
N 1220 100 1220 130 {lab=sample_lag_ramp}
N 1420 100 1640 100 {lab=sample_lag}
N 1060 760 1060 880 {lab=hold}
N 1060 880 1100 880 {lab=hold}
N 1180 880 1220 880 {lab=hold_lag_ramp}
N 1220 880 1340 880 {lab=hold_lag_ramp}
N 1220 880 1220 910 {lab=hold_lag_ramp}
N 1420 880 1720 880 {lab=hold_lag}
N 1600 -20 1600 380 {lab=sample}
N 1640 100 1640 420 {lab=sample_lag}
N 1680 760 1680 1180 {lab=hold}
N 1720 800 1720 1020 {lab=hold_lag}
N 1760 240 1760 1220 {lab=cal_n}
N 1600 -20 2020 -20 {lab=sample}
N 1600 160 2000 160 {lab=sample}
N 1640 200 2000 200 {lab=sample_lag}
N 1760 240 2000 240 {lab=cal_n}
N 1600 380 2020 380 {lab=sample}
N 1640 420 2020 420 {lab=sample_lag}
N 1680 760 2000 760 {lab=hold}
N 1720 800 2000 800 {lab=hold_lag}
N 1760 840 2000 840 {lab=cal_n}
N 1680 980 2020 980 {lab=hold}
N 1720 1020 2020 1020 {lab=hold_lag}
N 1680 1180 2020 1180 {lab=hold}
N 1760 1220 2020 1220 {lab=cal_n}
N 2140 0 2260 0 {lab=p1e_n}
N 2260 0 2340 0 {lab=p1e_n}
N 2260 0 2260 80 {lab=p1e_n}
N 2260 80 2340 80 {lab=p1e_n}
N 2420 80 2500 80 {lab=p1e_d}
N 2420 0 2800 0 {lab=p1e}
N 2800 0 3040 0 {lab=p1e}
N 2580 80 2920 80 {lab=p1eb}
N 2920 80 3040 80 {lab=p1eb}
N 2160 200 2260 200 {lab=p1_n}
N 2260 200 2340 200 {lab=p1_n}
N 2260 200 2260 280 {lab=p1_n}
N 2260 280 2340 280 {lab=p1_n}
N 2420 280 2500 280 {lab=p1_d}
N 2420 200 2800 200 {lab=p1}
N 2800 200 3040 200 {lab=p1}
N 2580 280 2920 280 {lab=p1b}
N 2920 280 3040 280 {lab=p1b}
N 2140 400 2260 400 {lab=cm1_n}
N 2260 400 2340 400 {lab=cm1_n}
N 2260 400 2260 480 {lab=cm1_n}
N 2260 480 2340 480 {lab=cm1_n}
N 2420 480 2500 480 {lab=cm1_d}
N 2420 400 2800 400 {lab=cm1}
N 2800 400 3040 400 {lab=cm1}
N 2580 480 2920 480 {lab=cm1b}
N 2920 480 3040 480 {lab=cm1b}
N 2160 600 2260 600 {lab=rst_n}
N 2260 600 2340 600 {lab=rst_n}
N 2260 600 2260 680 {lab=rst_n}
N 2260 680 2340 680 {lab=rst_n}
N 2420 680 2500 680 {lab=rst_d}
N 2420 600 2800 600 {lab=rst}
N 2800 600 3040 600 {lab=rst}
N 2580 680 2920 680 {lab=rstb}
N 2920 680 3040 680 {lab=rstb}
N 2160 800 2260 800 {lab=p2_n}
N 2260 800 2340 800 {lab=p2_n}
N 2260 800 2260 880 {lab=p2_n}
N 2260 880 2340 880 {lab=p2_n}
N 2420 880 2500 880 {lab=p2_d}
N 2420 800 2800 800 {lab=p2}
N 2800 800 3040 800 {lab=p2}
N 2580 880 2920 880 {lab=p2b}
N 2920 880 3040 880 {lab=p2b}
N 2140 1000 2260 1000 {lab=cm2_n}
N 2260 1000 2340 1000 {lab=cm2_n}
N 2260 1000 2260 1080 {lab=cm2_n}
N 2260 1080 2340 1080 {lab=cm2_n}
N 2420 1080 2500 1080 {lab=cm2_d}
N 2420 1000 2800 1000 {lab=cm2}
N 2800 1000 3040 1000 {lab=cm2}
N 2580 1080 2920 1080 {lab=cm2b}
N 2920 1080 3040 1080 {lab=cm2b}
N 2140 1200 2260 1200 {lab=sar_n}
N 2260 1200 2340 1200 {lab=sar_n}
N 2260 1200 2260 1280 {lab=sar_n}
N 2260 1280 2340 1280 {lab=sar_n}
N 2420 1280 2500 1280 {lab=sar_d}
N 2420 1200 2800 1200 {lab=sar}
N 2800 1200 3040 1200 {lab=sar}
N 2580 1280 2920 1280 {lab=sarb}
N 2920 1280 3040 1280 {lab=sarb}
N 2460 280 2460 320 {lab=p1_d}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -160 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 340 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 560 0 0 {name=p4 lab=cal}
C {ipin.sym} 0 600 0 0 {name=p5 lab=ota_rst}
C {opin.sym} 3040 200 0 0 {name=p6 lab=p1}
C {opin.sym} 3040 280 0 0 {name=p7 lab=p1b}
C {opin.sym} 3040 0 0 0 {name=p8 lab=p1e}
C {opin.sym} 3040 80 0 0 {name=p9 lab=p1eb}
C {opin.sym} 3040 800 0 0 {name=p10 lab=p2}
C {opin.sym} 3040 880 0 0 {name=p11 lab=p2b}
C {opin.sym} 3040 600 0 0 {name=p12 lab=rst}
C {opin.sym} 3040 680 0 0 {name=p13 lab=rstb}
C {opin.sym} 3040 400 0 0 {name=p14 lab=cm1}
C {opin.sym} 3040 480 0 0 {name=p15 lab=cm1b}
C {opin.sym} 3040 1000 0 0 {name=p16 lab=cm2}
C {opin.sym} 3040 1080 0 0 {name=p17 lab=cm2b}
C {opin.sym} 3040 1200 0 0 {name=p18 lab=sar}
C {opin.sym} 3040 1280 0 0 {name=p19 lab=sarb}
C {sky130_stdcells/inv_1.sym} 700 -40 0 0 {name=xclock_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 900 -20 0 0 {name=xsample VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 680 60 0 0 {name=xhold_guard VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 60 0 0 {name=l1 sig_type=std_logic lab=cm2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 120 0 0 {name=Chold_back model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 150 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_stdcells/o21a_1.sym} 700 340 0 0 {name=xp1e_hold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 380 0 0 {name=l3 sig_type=std_logic lab=p1e}
C {sky130_stdcells/inv_1.sym} 700 500 0 0 {name=xcal_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 900 760 0 0 {name=xhold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 680 840 0 0 {name=xsample_guard VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 840 0 0 {name=l4 sig_type=std_logic lab=cm1b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=Csample_back model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 1140 100 0 0 {name=xsample_ramp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 160 0 0 {name=Csample_lag_ramp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 1380 100 0 0 {name=xsample_lag VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1140 880 0 0 {name=xhold_ramp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 940 0 0 {name=Chold_lag_ramp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 1380 880 0 0 {name=xhold_lag VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_2.sym} 2080 0 0 0 {name=xp1e_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/o21ai_1.sym} 2080 200 0 0 {name=xp1_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 2080 400 0 0 {name=xcm1_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/a21oi_1.sym} 2080 600 0 0 {name=xrst_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/o21ai_1.sym} 2080 800 0 0 {name=xp2_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 2080 1000 0 0 {name=xcm2_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 2080 1200 0 0 {name=xsar_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2000 640 0 0 {name=l8 sig_type=std_logic lab=p1_d}
C {lab_wire.sym} 2250 0 0 0 {name=l9 sig_type=std_logic lab=p1e_n}
C {sky130_stdcells/inv_8.sym} 2380 0 0 0 {name=xp1e_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 2380 80 0 0 {name=xp1e_predriver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 2500 80 0 0 {name=l10 sig_type=std_logic lab=p1e_d}
C {sky130_stdcells/inv_2.sym} 2540 80 0 0 {name=xp1eb_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {capa.sym} 2800 30 0 0 {name=Cwire_p1e m=1 value=20f}
C {lab_pin.sym} 2800 60 0 0 {name=l11 sig_type=std_logic lab=vss}
C {capa.sym} 2920 110 0 0 {name=Cwire_p1eb m=1 value=20f}
C {lab_pin.sym} 2920 140 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2250 200 0 0 {name=l13 sig_type=std_logic lab=p1_n}
C {sky130_stdcells/inv_4.sym} 2380 200 0 0 {name=xp1_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_4.sym} 2380 280 0 0 {name=xp1_predriver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 2500 280 0 0 {name=l14 sig_type=std_logic lab=p1_d}
C {sky130_stdcells/inv_6.sym} 2540 280 0 0 {name=xp1b_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {capa.sym} 2800 230 0 0 {name=Cwire_p1 m=1 value=20f}
C {lab_pin.sym} 2800 260 0 0 {name=l15 sig_type=std_logic lab=vss}
C {capa.sym} 2920 310 0 0 {name=Cwire_p1b m=1 value=20f}
C {lab_pin.sym} 2920 340 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2250 400 0 0 {name=l17 sig_type=std_logic lab=cm1_n}
C {sky130_stdcells/inv_2.sym} 2380 400 0 0 {name=xcm1_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 2380 480 0 0 {name=xcm1_predriver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 2500 480 0 0 {name=l18 sig_type=std_logic lab=cm1_d}
C {sky130_stdcells/inv_4.sym} 2540 480 0 0 {name=xcm1b_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {capa.sym} 2800 430 0 0 {name=Cwire_cm1 m=1 value=20f}
C {lab_pin.sym} 2800 460 0 0 {name=l19 sig_type=std_logic lab=vss}
C {capa.sym} 2920 510 0 0 {name=Cwire_cm1b m=1 value=20f}
C {lab_pin.sym} 2920 540 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2250 600 0 0 {name=l21 sig_type=std_logic lab=rst_n}
C {sky130_stdcells/inv_2.sym} 2380 600 0 0 {name=xrst_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 2380 680 0 0 {name=xrst_predriver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 2500 680 0 0 {name=l22 sig_type=std_logic lab=rst_d}
C {sky130_stdcells/inv_4.sym} 2540 680 0 0 {name=xrstb_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {capa.sym} 2800 630 0 0 {name=Cwire_rst m=1 value=20f}
C {lab_pin.sym} 2800 660 0 0 {name=l23 sig_type=std_logic lab=vss}
C {capa.sym} 2920 710 0 0 {name=Cwire_rstb m=1 value=20f}
C {lab_pin.sym} 2920 740 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2250 800 0 0 {name=l25 sig_type=std_logic lab=p2_n}
C {sky130_stdcells/inv_6.sym} 2380 800 0 0 {name=xp2_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 2380 880 0 0 {name=xp2_predriver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 2500 880 0 0 {name=l26 sig_type=std_logic lab=p2_d}
C {sky130_stdcells/inv_6.sym} 2540 880 0 0 {name=xp2b_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {capa.sym} 2800 830 0 0 {name=Cwire_p2 m=1 value=20f}
C {lab_pin.sym} 2800 860 0 0 {name=l27 sig_type=std_logic lab=vss}
C {capa.sym} 2920 910 0 0 {name=Cwire_p2b m=1 value=20f}
C {lab_pin.sym} 2920 940 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2250 1000 0 0 {name=l29 sig_type=std_logic lab=cm2_n}
C {sky130_stdcells/inv_2.sym} 2380 1000 0 0 {name=xcm2_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 2380 1080 0 0 {name=xcm2_predriver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 2500 1080 0 0 {name=l30 sig_type=std_logic lab=cm2_d}
C {sky130_stdcells/inv_4.sym} 2540 1080 0 0 {name=xcm2b_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {capa.sym} 2800 1030 0 0 {name=Cwire_cm2 m=1 value=20f}
C {lab_pin.sym} 2800 1060 0 0 {name=l31 sig_type=std_logic lab=vss}
C {capa.sym} 2920 1110 0 0 {name=Cwire_cm2b m=1 value=20f}
C {lab_pin.sym} 2920 1140 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2250 1200 0 0 {name=l33 sig_type=std_logic lab=sar_n}
C {sky130_stdcells/inv_4.sym} 2380 1200 0 0 {name=xsar_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_4.sym} 2380 1280 0 0 {name=xsar_predriver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 2500 1280 0 0 {name=l34 sig_type=std_logic lab=sar_d}
C {sky130_stdcells/inv_6.sym} 2540 1280 0 0 {name=xsarb_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {capa.sym} 2800 1230 0 0 {name=Cwire_sar m=1 value=20f}
C {lab_pin.sym} 2800 1260 0 0 {name=l35 sig_type=std_logic lab=vss}
C {capa.sym} 2920 1310 0 0 {name=Cwire_sarb m=1 value=20f}
C {lab_pin.sym} 2920 1340 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 320 0 0 {name=l37 sig_type=std_logic lab=p1_d}
C {lab_wire.sym} 830 -40 0 0 {name=l38 sig_type=std_logic lab=clock_n}
C {lab_wire.sym} 800 60 0 0 {name=l39 sig_type=std_logic lab=hold_back}
C {lab_wire.sym} 1200 -20 0 0 {name=l40 sig_type=std_logic lab=sample}
C {lab_wire.sym} 1340 100 0 0 {name=l41 sig_type=std_logic lab=sample_lag_ramp}
C {lab_wire.sym} 1490 100 0 0 {name=l42 sig_type=std_logic lab=sample_lag}
C {lab_wire.sym} 1200 340 0 0 {name=l43 sig_type=std_logic lab=p1e_held}
C {lab_wire.sym} 1200 500 0 0 {name=l44 sig_type=std_logic lab=cal_n}
C {lab_wire.sym} 800 840 0 0 {name=l45 sig_type=std_logic lab=sample_back}
C {lab_wire.sym} 1200 760 0 0 {name=l46 sig_type=std_logic lab=hold}
C {lab_wire.sym} 1340 880 0 0 {name=l47 sig_type=std_logic lab=hold_lag_ramp}
C {lab_wire.sym} 1490 880 0 0 {name=l48 sig_type=std_logic lab=hold_lag}
