.subckt sample_gain vdd vss inp inn outp outn vcm iref clk cal ota_rst cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp sar_trk sar_trkb

* BIAS AND PHASES
xbias vdd vss iref vbn vbnc vbp vbpc bias
xclk vdd vss clk cal ota_rst p1 p1b p1e p1eb p2 p2b rst rstb cm1 cm1b cm2 cm2b
+ sar_trk sar_trkb clkgen

* AMPLIFIER
* The positive side's summing node sa feeds the inverting input, so its
* feedback capacitor closes on outp.
xota vdd vss sb sa outp outn vcm vbn vbnc vbp vbpc cm1 cm1b cm2 cm2b rst rstb
+ trim0 trim1 trim2 trim3 trim4 trim5 ota_core

* INPUT SWITCHES
xin_sp inp bsp p1 p1b vdd vss tgate_in
xin_fp inp bfp p1 p1b vdd vss tgate_in
xin_sn inn bsn p1 p1b vdd vss tgate_in
xin_fn inn bfn p1 p1b vdd vss tgate_in

* TOP-PLATE SWITCHES
xtop_a sa vcm p1e vcm sw_vcm
xtop_b sb vcm p1e vcm sw_vcm

* HOLD SWITCHES
xhold_sp bsp vcm p2 vcm sw_vcm
xhold_sn bsn vcm p2 vcm sw_vcm
xhold_fp bfp outp p2 p2b vdd vss tgate_fb
xhold_fn bfn outn p2 p2b vdd vss tgate_fb

* SAMPLING CAPACITORS
* Three 10 um x 10 um units each (0.62 pF at tt). The MIM top plate faces
* the summing node, where its smaller parasitic belongs.
xcs_p1 sa bsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcs_p2 sa bsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcs_p3 sa bsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_p1 sa bfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_p2 sa bfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_p3 sa bfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcs_n1 sb bsn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcs_n2 sb bsn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcs_n3 sb bsn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_n1 sb bfn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_n2 sb bfn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_n3 sb bfn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* COMPARATOR
xcmp vdd vss outp outn cmp_clk cmp cmpb strongarm

* WIRE ESTIMATES
cwire_sa sa vss 20f
cwire_sb sb vss 20f
cwire_bsp bsp vss 15f
cwire_bfp bfp vss 15f
cwire_bsn bsn vss 15f
cwire_bfn bfn vss 15f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_vcm vcm vss 50f
cwire_p1 p1 vss 30f
cwire_p1b p1b vss 30f
cwire_p1e p1e vss 30f
cwire_p1eb p1eb vss 30f
cwire_p2 p2 vss 30f
cwire_p2b p2b vss 30f
cwire_rst rst vss 20f
cwire_rstb rstb vss 20f
cwire_cm1 cm1 vss 20f
cwire_cm1b cm1b vss 20f
cwire_cm2 cm2 vss 20f
cwire_cm2b cm2b vss 20f
.ends sample_gain
