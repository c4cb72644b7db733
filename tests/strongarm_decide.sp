strongarm_decide: decision sign and delay of strongarm at 1 mV around 0.9 V

* SUPPLIES
* the comparator has its own source so that its current is measured alone
vcmp vdd_cmp 0 {vdd}
vbench vdd 0 {vdd}
vss vss 0 0

* COMPARATOR CLOCK FROM A LOGIC BUFFER
vclock clock_source 0 pulse(0 {vdd} 10n 200p 200p 99.8n 200n)
rclock clock_source clock_in 50
xclock_buffer clock_in vss vss vdd vdd clock sky130_fd_sc_hd__buf_2

* INPUTS
* differential input per decision: -10 mV, then +1, -1, +1, -1 mV, changed in the precharge phase
vplus plus_source 0 pwl(0 0.895 160n 0.895 160.2n 0.9005 360n 0.9005 360.2n 0.8995 560n 0.8995 560.2n 0.9005 760n 0.9005 760.2n 0.8995)
vminus minus_source 0 pwl(0 0.905 160n 0.905 160.2n 0.8995 360n 0.8995 360.2n 0.9005 560n 0.9005 560.2n 0.8995 760n 0.8995 760.2n 0.9005)
rplus plus_source inp 1k
rminus minus_source inn 1k

* DEVICE UNDER TEST
xcmp vdd_cmp vss inp inn clock q qb strongarm

* LOAD
xq_buffer q vss vss vdd vdd q_out sky130_fd_sc_hd__buf_2
xqb_buffer qb vss vss vdd vdd qb_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(clock) v(q) v(qb) v(inp) v(inn) i(vcmp)
tran 20p 1000n

meas tran supply find v(vdd) at=5n
let mid_level = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* DECISION DELAY
meas tran delay_1 trig v(clock) val=$&mid_level rise=2 targ v(q) val=$&mid_level rise=1 td=200n
meas tran delay_2 trig v(clock) val=$&mid_level rise=3 targ v(qb) val=$&mid_level rise=1 td=400n
meas tran delay_3 trig v(clock) val=$&mid_level rise=4 targ v(q) val=$&mid_level rise=1 td=600n
meas tran delay_4 trig v(clock) val=$&mid_level rise=5 targ v(qb) val=$&mid_level rise=1 td=800n
let decision_delay = max(max(delay_1, delay_2), max(delay_3, delay_4))

* DECISION SIGN, AT THE END OF DECIDE AND OF THE NEXT PRECHARGE
meas tran q_1_decide find v(q) at=305n
meas tran q_1_hold find v(q) at=405n
meas tran q_2_decide find v(q) at=505n
meas tran q_2_hold find v(q) at=605n
meas tran q_3_decide find v(q) at=705n
meas tran q_3_hold find v(q) at=805n
meas tran q_4_decide find v(q) at=905n
meas tran q_4_hold find v(q) at=995n
let ok_plus = (q_1_decide ge high) and (q_1_hold ge high) and (q_3_decide ge high) and (q_3_hold ge high)
let ok_minus = (q_2_decide le low) and (q_2_hold le low) and (q_4_decide le low) and (q_4_hold le low)

* SUPPLY CURRENT AT 5 MHZ
meas tran strongarm_current avg i(vcmp) from=200n to=1000n
let strongarm_idd = -strongarm_current

print decision_delay strongarm_idd ok_plus ok_minus
if ok_plus and ok_minus and (decision_delay le 2n)
  echo "strongarm_decide PASS"
else
  echo "strongarm_decide FAIL"
end
.endc
.end
