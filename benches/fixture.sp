* SUPPLIES AND REFERENCES
* Everything ramps with vdd over 1 us, so no junction is forward-biased at power-up.
.subckt bench_supplies vdd_logic vcm iref
vlogic logic_source 0 pwl(0 0 1u {vdd})
rlogic logic_source vdd_logic 0.5
vreference vcm_source 0 pwl(0 0 1u 0.9)
rreference vcm_source vcm 1k
creference vcm 0 100p
ireference iref 0 pwl(0 0 1u 10u)
rireference iref 0 10Meg
cireference iref 0 1p
.ends bench_supplies

* SAR LOAD
* One SAR input: 1 pF of cap_mim_m3_1 behind a feedback-size gate. It holds the
* previous sample until sar_trk reconnects it.
.subckt sar_load out held trk trkb vdd vss
xswitch out held trk trkb vdd vss tgate_fb
xunit1 held vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit2 held vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit3 held vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit4 held vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xunit5 held vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends sar_load

* LOGIC PIN
* A logic input of the stage, driven as the calibration logic drives it.
.subckt logic_pin in out vdd vss
xbuffer in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends logic_pin

* LOGIC PINS IN NORMAL OPERATION
* cal and ota_rst low, comparator idle, trim at mid-scale (code 32).
.subckt mid_scale_pins vdd_logic cal ota_rst cmp_clk trim0 trim1 trim2 trim3 trim4 trim5
xcal 0 cal vdd_logic 0 logic_pin
xrst 0 ota_rst vdd_logic 0 logic_pin
xcmpclk 0 cmp_clk vdd_logic 0 logic_pin
xtrim0 0 trim0 vdd_logic 0 logic_pin
xtrim1 0 trim1 vdd_logic 0 logic_pin
xtrim2 0 trim2 vdd_logic 0 logic_pin
xtrim3 0 trim3 vdd_logic 0 logic_pin
xtrim4 0 trim4 vdd_logic 0 logic_pin
xtrim5 vdd_logic trim5 vdd_logic 0 logic_pin
.ends mid_scale_pins

* STAGE WITH ITS SAR LOAD
.subckt loaded_stage vdd inp inn outp outn vcm iref clk cal ota_rst cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp
xstage vdd 0 inp inn outp outn vcm iref clk cal ota_rst cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp sar_trk sar_trkb sample_gain
xsarp outp heldp sar_trk sar_trkb vdd 0 sar_load
xsarn outn heldn sar_trk sar_trkb vdd 0 sar_load
.ends loaded_stage

* COMMON-MODE HOLD
* Holds a floating switched-capacitor node at the level that its capacitors leave in
* steady state, (v(a) + v(b))/2 + v(top) - v(bottom). The source only senses, and the
* 100 MOhm path is noiseless and open at 100 kHz and above for 0.2 pF or more on the
* node, so only the operating point sees it. It still holds the node against the leakage
* that gmin puts on its switch junctions.
.subckt cm_hold a b node top bottom r=1e8
bhold level 0 v = (v(a) + v(b))/2 + v(top) - v(bottom)
rhold level node {r} noisy=0
.ends cm_hold

* SUMMING-NODE HOLD
* Gives a summing node its DC level in a static hold phase, vcm plus half the differential
* output on its own side. A plain resistor to the output would also feed the output common
* mode back to the OTA inputs, and that positive loop has a second operating point with the
* inputs near 0.4 V and x1 near vdd at ss, -40 C.
.subckt summing_hold node out other vcm
bhold level 0 v = v(vcm) + (v(out) - v(other))/2
rhold level node 1e9 noisy=0
.ends summing_hold
