sample_gain settling: 1 V output step from the reset state into a SAR load holding -1 V

.include ../spice/sample_gain.sp
.include fixture.sp

* The 0.05 % figure needs the tighter tolerance.
.options reltol=1e-4

* SUPPLY, REFERENCES, CLOCK
* Sixteen clock pulses: the last sample phase starts at 4 us, and the hold
* phase after it lasts to the end of the run, which gives the final value.
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.5
xsupplies vdd_logic vcm iref bench_supplies
vclock clk_source 0 pulse(0 {vdd} 1u 0.2n 0.2n 99.8n 200n 16)
rclock clk_source clk 50

* INPUT
* -0.5 V in the sample at 3.8 us leaves -1 V on the SAR load, then +0.5 V at 4 us.
vinp inp_source 0 pwl(0 0 1u 0.9 3.74u 0.9 3.741u 0.65 3.94u 0.65 3.941u 1.15)
vinn inn_source 0 pwl(0 0 1u 0.9 3.74u 0.9 3.741u 1.15 3.94u 1.15 3.941u 0.65)
rinp inp_source inp 100
rinn inn_source inn 100

* LOGIC PINS AT MID-SCALE TRIM
xpins vdd_logic cal ota_rst cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 mid_scale_pins

* STAGE AND SAR LOAD
xdut vdd inp inn outp outn vcm iref clk cal ota_rst cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp loaded_stage

* COMMON-MODE HOLD
xhold_out outp outn xdut.xstage.xota.vctl xdut.xstage.xota.vref2 vcm cm_hold

.control
save outp outn xdut.heldp xdut.heldn xdut.xstage.p2
tran 0.5n 5.1u
let output_diff = v(outp) - v(outn)
let held_diff = v(xdut.heldp) - v(xdut.heldn)
meas tran held_before find held_diff at=4.09u
meas tran hold_start when v(xdut.xstage.p2)=0.9 rise=last
let t90 = hold_start + 90n
meas tran step_90 find output_diff at=$&t90
meas tran step_final find output_diff at=5.099u
let error = abs(step_90 - step_final) / abs(step_final) * 100
echo "error_pct = $&error"

* STEP DATA
let p2 = v(xdut.xstage.p2)
set wr_singlescale
set wr_vecnames
wrdata settling_step.txt output_diff p2
.endc

.end
