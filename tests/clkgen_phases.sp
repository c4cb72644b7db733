clkgen_phases: non-overlap, early top-plate phase, SAR phase and cal gating of clkgen

* SUPPLIES
* clkgen has its own source so that its current is measured alone
vgen vdd_gen 0 {vdd}
vbench vdd 0 {vdd}
vss vss 0 0
vmid mid 0 0.9

* BENCH CLOCK
vclock clock_source 0 pulse(0 {vdd} 10n 200p 200p 99.8n 200n)
rclock clock_source clk 50

* CAL AND OTA_RST FROM LOGIC BUFFERS
* cal is high over the clock cycles starting at 410 ns and 610 ns, and ota_rst only over the first
vcal cal_logic 0 pwl(0 0 411n 0 411.2n {vdd} 811n {vdd} 811.2n 0)
vrst rst_logic 0 pwl(0 0 411n 0 411.2n {vdd} 611n {vdd} 611.2n 0)
xcal_buffer cal_logic vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xrst_buffer rst_logic vss vss vdd vdd ota_rst sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xgen vdd_gen vss clk cal ota_rst p1 p1b p1e p1eb p2 p2b rst rstb cm1 cm1b cm2 cm2b sar sarb clkgen

* INPUT SWITCHES ON P1
xin1 mid mid p1 p1b vdd vss tgate_in
xin2 mid mid p1 p1b vdd vss tgate_in
xin3 mid mid p1 p1b vdd vss tgate_in
xin4 mid mid p1 p1b vdd vss tgate_in

* TOP-PLATE SWITCHES ON P1E
xtop1 mid mid p1e mid sw_vcm
xtop2 mid mid p1e mid sw_vcm
xtop3 mid mid p1e mid sw_vcm
xtop4 mid mid p1e mid sw_vcm

* HOLD SWITCHES ON P2
xhold1 mid mid p2 mid sw_vcm
xhold2 mid mid p2 mid sw_vcm
xhold3 mid mid p2 p2b vdd vss tgate_fb
xhold4 mid mid p2 p2b vdd vss tgate_fb

* SAR LOAD SWITCHES
xsar1 mid mid sar sarb vdd vss tgate_fb
xsar2 mid mid sar sarb vdd vss tgate_fb

* OTA RESET SWITCHES
xrn1 mid rst mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp1 mid rstb mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn2 mid rst mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 mid rstb mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn3 mid rst mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp3 mid rstb mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn4 mid rst mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp4 mid rstb mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB SWITCHES
* eight small gates on each of cm1, cm1b, cm2 and cm2b, lumped as one device of eight times the width
xcn1 mid cm1 mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xcp1 mid cm1b mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8
xcn2 mid cm2 mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xcp2 mid cm2b mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8

.control
set num_threads=1
save v(vdd) v(clk) v(cal) v(ota_rst) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(rst) v(rstb) v(cm1) v(cm1b) v(cm2) v(cm2b) v(sar) v(sarb) i(vgen)
tran 100p 960n

meas tran supply find v(vdd) at=10n
let low = 0.1 * supply
let mid_level = 0.5 * supply
let high = 0.9 * supply

* HOLD PHASE START (clk falls at 110 ns)
meas tran t_p1e_off when v(p1e)=$&low fall=1 td=110n
meas tran t_p1_off when v(p1)=$&low fall=1 td=110n
meas tran t_p2_on when v(p2)=$&low rise=1 td=110n
meas tran t_p1b_off when v(p1b)=$&high rise=1 td=110n
meas tran t_p2b_on when v(p2b)=$&high fall=1 td=110n
let nonoverlap_12_true = t_p2_on - max(t_p1_off, t_p1e_off)
let nonoverlap_12_comp = t_p2b_on - t_p1b_off
let nonoverlap_12 = min(nonoverlap_12_true, nonoverlap_12_comp)

* SAMPLE PHASE START (clk rises at 210 ns)
meas tran t_p2_off when v(p2)=$&low fall=1 td=210n
meas tran t_p2b_off when v(p2b)=$&high rise=1 td=210n
meas tran t_p1_on when v(p1)=$&low rise=1 td=210n
meas tran t_p1e_on when v(p1e)=$&low rise=1 td=210n
meas tran t_p1b_on when v(p1b)=$&high fall=1 td=210n
let nonoverlap_21_true = min(t_p1_on, t_p1e_on) - t_p2_off
let nonoverlap_21_comp = t_p1b_on - t_p2b_off
let nonoverlap_21 = min(nonoverlap_21_true, nonoverlap_21_comp)

* EARLY TOP-PLATE PHASE AND SAR PHASE
meas tran t_p1e_fall when v(p1e)=$&mid_level fall=1 td=110n
meas tran t_p1_fall when v(p1)=$&mid_level fall=1 td=110n
let p1e_lead = t_p1_fall - t_p1e_fall
meas tran t_sar_fall when v(sar)=$&mid_level fall=1 td=210n
meas tran t_p2_fall when v(p2)=$&mid_level fall=1 td=210n
let sar_lead = t_p2_fall - t_sar_fall
meas tran t_sar_off when v(sar)=$&low fall=1 td=210n
meas tran t_rst_on when v(rst)=$&low rise=1 td=210n
let sar_to_rst = t_rst_on - t_sar_off

* EDGES AND COMPLEMENT SKEW AT THE LOADS
let skew_max = 0
let edge_max = 0
foreach phase p1 p1e p2 sar rst cm1 cm2
  meas tran rise_$phase trig v($phase) val=$&low rise=1 td=100n targ v($phase) val=$&high rise=1 td=100n
  meas tran fall_$phase trig v($phase) val=$&high fall=1 td=100n targ v($phase) val=$&low fall=1 td=100n
  meas tran rise_{$phase}b trig v({$phase}b) val=$&low rise=1 td=100n targ v({$phase}b) val=$&high rise=1 td=100n
  meas tran fall_{$phase}b trig v({$phase}b) val=$&high fall=1 td=100n targ v({$phase}b) val=$&low fall=1 td=100n
  meas tran up_$phase when v($phase)=$&mid_level rise=1 td=100n
  meas tran down_$phase when v($phase)=$&mid_level fall=1 td=100n
  meas tran up_{$phase}b when v({$phase}b)=$&mid_level rise=1 td=100n
  meas tran down_{$phase}b when v({$phase}b)=$&mid_level fall=1 td=100n
  let skew_max = max(skew_max, max(abs(up_$phase - down_{$phase}b), abs(down_$phase - up_{$phase}b)))
  let edge_max = max(edge_max, max(max(rise_$phase, fall_$phase), max(rise_{$phase}b, fall_{$phase}b)))
end

* CAL SEGMENT
* ota_rst is high in the hold phase at 560 ns and low in the sample phase at 660 ns
meas tran p1_cal_max max v(p1) from=420n to=810n
meas tran p2_cal_max max v(p2) from=420n to=810n
meas tran sar_cal_max max v(sar) from=420n to=810n
meas tran p1e_cal_min min v(p1e) from=420n to=810n
meas tran rst_cal_high find v(rst) at=560n
meas tran rst_cal_low find v(rst) at=660n
meas tran cm2_cal find v(cm2) at=560n
meas tran cm1_cal find v(cm1) at=660n
meas tran t_p2_cal_off when v(p2)=$&low fall=1 td=410n
meas tran t_p1e_cal_on when v(p1e)=$&low rise=1 td=410n
let nonoverlap_cal = t_p1e_cal_on - t_p2_cal_off
meas tran p1e_exit_min min v(p1e) from=810n to=900n
meas tran p1_after find v(p1) at=850n
meas tran p2_after find v(p2) at=950n

* SUPPLY CURRENT OVER ONE CLOCK CYCLE
meas tran clkgen_current avg i(vgen) from=210n to=410n
let clkgen_idd = -clkgen_current

print nonoverlap_12 nonoverlap_21 nonoverlap_cal nonoverlap_12_true nonoverlap_12_comp nonoverlap_21_true nonoverlap_21_comp
print p1e_lead sar_lead sar_to_rst skew_max edge_max clkgen_idd

* LIMITS
let ok_overlap = (nonoverlap_12 ge 2n) and (nonoverlap_21 ge 2n) and (nonoverlap_cal ge 2n)
let ok_order = (p1e_lead ge 0.5n) and (p1e_lead le 2.5n) and (sar_lead ge 0) and (sar_to_rst ge 0)
let ok_drive = (skew_max le 150p) and (edge_max le 500p)
let ok_gate = (p1_cal_max le low) and (p2_cal_max le low) and (sar_cal_max le low) and (p1e_cal_min ge high)
let ok_rst = (rst_cal_high ge high) and (rst_cal_low le low) and (cm2_cal ge high) and (cm1_cal ge high)
let ok_after = (p1e_exit_min ge high) and (p1_after ge high) and (p2_after ge high)
print ok_overlap ok_order ok_drive ok_gate ok_rst ok_after
if ok_overlap and ok_order and ok_drive and ok_gate and ok_rst and ok_after
  echo "clkgen_phases PASS"
else
  echo "clkgen_phases FAIL"
end
.endc
.end
