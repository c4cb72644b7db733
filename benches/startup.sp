sample_gain startup: output common mode after the supply ramps up from zero

.include ../spice/sample_gain.sp
.include fixture.sp

* SUPPLY, REFERENCES, CLOCK
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.5
xsupplies vdd_logic vcm iref bench_supplies
vclock clk_source 0 pulse(0 {vdd} 1u 0.2n 0.2n 99.8n 200n)
rclock clk_source clk 50

* INPUT AT COMMON MODE
vinp inp_source 0 pwl(0 0 1u 0.9)
vinn inn_source 0 pwl(0 0 1u 0.9)
rinp inp_source inp 100
rinn inn_source inn 100

* LOGIC PINS AT MID-SCALE TRIM
xpins vdd_logic cal ota_rst cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 mid_scale_pins

* STAGE AND SAR LOAD
xdut vdd 0 inp inn outp outn vcm iref clk cal ota_rst cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp sar_trk sar_trkb sample_gain
xsarp outp heldp sar_trk sar_trkb vdd 0 sar_load
xsarn outn heldn sar_trk sar_trkb vdd 0 sar_load

.control
save outp outn vcm
tran 1n 5.2u
let common_mode = (v(outp) + v(outn)) / 2 - v(vcm)

* Common mode at the end of each hold phase, 1.2 us to 5 us
let settled_at = 1.2u
let k = 0
while k < 20
  let tend = 1.199u + k * 200n
  meas tran common find common_mode at=$&tend
  if abs(common) > 5m
    let settled_at = tend + 200n
  end
  let k = k + 1
end
meas tran common_5us find common_mode at=4.999u
let error = abs(common_5us) * 1000
let settled = settled_at * 1e6
echo "vocm_error_mv = $&error"
echo "settle_us = $&settled"
.endc

.end
