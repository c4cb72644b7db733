sample_gain function: eight samples across full scale, and supply power

.include ../spice/sample_gain.sp
.include fixture.sp

.param tfirst=4u period=200n

* SUPPLY, REFERENCES, CLOCK
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.5
xsupplies vdd_logic vcm iref bench_supplies
vclock clk_source 0 pulse(0 {vdd} 1u 0.2n 0.2n 99.8n 200n)
rclock clk_source clk 50

* INPUT
* Each sample's input is set 60 ns before the clock edge that starts its
* sample phase, while the input switches are open.
vinp inp_source 0 pwl(0 0 1u 0.9 3.94u 0.9 3.941u 0.655 4.14u 0.655 4.141u 0.725
+ 4.34u 0.725 4.341u 0.795 4.54u 0.795 4.541u 0.865 4.74u 0.865 4.741u 0.935
+ 4.94u 0.935 4.941u 1.005 5.14u 1.005 5.141u 1.075 5.34u 1.075 5.341u 1.145)
vinn inn_source 0 pwl(0 0 1u 0.9 3.94u 0.9 3.941u 1.145 4.14u 1.145 4.141u 1.075
+ 4.34u 1.075 4.341u 1.005 4.54u 1.005 4.541u 0.935 4.74u 0.935 4.741u 0.865
+ 4.94u 0.865 4.941u 0.795 5.14u 0.795 5.141u 0.725 5.34u 0.725 5.341u 0.655)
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
save inp inn outp outn vdd i(vsupply)
tran 1n 5.64u
let input_diff = v(inp) - v(inn)
let output_diff = v(outp) - v(outn)
let worst = 0
let k = 0
while k < 8
  let tin = 3.999u + k * 200n + 99n
  let tout = 3.999u + k * 200n + 199n
  meas tran vin find input_diff at=$&tin
  meas tran vout find output_diff at=$&tout
  let error = abs(vout - 2 * vin) / 2 * 100
  echo "sample $&k: input $&vin V, output $&vout V, error $&error % FS"
  if error > worst
    let worst = error
  end
  let k = k + 1
end
meas tran supply_current avg i(vsupply) from=4u to=5.6u
let power = -supply_current * v(vdd)[length(v(vdd)) - 1] * 1000
echo "error_pct_fs = $&worst"
echo "power_mw = $&power"
.endc

.end
