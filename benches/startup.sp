sample_gain startup: output and first-stage common mode after the supply ramps up from zero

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
xdut vdd inp inn outp outn vcm iref clk cal ota_rst cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp loaded_stage

* COMMON-MODE HOLD
xhold_out outp outn xdut.xstage.xota.vctl xdut.xstage.xota.vref2 vcm cm_hold

.control
save outp outn vcm xdut.xstage.xota.x1p xdut.xstage.xota.x1n xdut.xstage.xota.vref1
tran 1n 5.2u
let output_error = (v(outp) + v(outn)) / 2 - v(vcm)
let first_error = (v(xdut.xstage.xota.x1p) + v(xdut.xstage.xota.x1n)) / 2 - v(xdut.xstage.xota.vref1)

* ERRORS AT THE END OF EACH HOLD PHASE, 1.2 US TO 5 US
* Each loop has settled one cycle after the last hold phase that ends more than 5 mV off.
let output_settled = 1.2u
let first_settled = 1.2u
let k = 0
while k < 20
  let tend = 1.199u + k * 200n
  meas tran output_common find output_error at=$&tend
  meas tran first_common find first_error at=$&tend
  if abs(output_common) > 5m
    let output_settled = tend + 200n
  end
  if abs(first_common) > 5m
    let first_settled = tend + 200n
  end
  let k = k + 1
end

* STATIC ERRORS AT 5 US
meas tran output_5us find output_error at=4.999u
meas tran first_5us find first_error at=4.999u
let vocm_error = abs(output_5us) * 1000
let x1cm_error = first_5us * 1000
let settle = output_settled * 1e6
let x1cm_settle = first_settled * 1e6
echo "vocm_error_mv = $&vocm_error"
echo "settle_us = $&settle"
echo "x1cm_error_mv = $&x1cm_error"
echo "x1cm_settle_us = $&x1cm_settle"
.endc

.end
