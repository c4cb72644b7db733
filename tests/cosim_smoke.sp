sg_cal through d_cosim with kit buffers, smoke run

.param period=200n

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p {period/2-100p} {period})
rclk clk_src clk_in 100
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

vrst rst_src 0 pwl(0 0 1.05u 0 1.051u {vdd})
rrst rst_src rst_in 100
xrst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* STAND-IN COMPARATOR
* The inverter input gives the decisions for code 45 (101101) while cmp_clk is
* high, and the opposite answer in the cycles before and after each window, so
* a capture on the wrong edge changes the code. The windows assume rst_n
* released at 1.05 us, between two clock edges.
vdec dec_src 0 pwl(0 0 2.15u 0 2.1501u {vdd} 2.35u {vdd} 2.3501u 0 2.70u 0 2.7001u {vdd}
+ 3.15u {vdd} 3.1501u 0 3.35u 0 3.3501u {vdd} 3.70u {vdd} 3.7001u 0
+ 4.15u 0 4.1501u {vdd} 4.35u {vdd} 4.3501u 0
+ 5.15u 0 5.1501u {vdd} 5.35u {vdd} 5.3501u 0 5.70u 0 5.7001u {vdd}
+ 6.15u {vdd} 6.1501u 0 6.35u 0 6.3501u {vdd} 6.70u {vdd} 6.7001u 0
+ 7.15u 0 7.1501u {vdd} 7.35u {vdd} 7.3501u 0)
rdec dec_src dec_in 1k
xcmp dec_in 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_1

* BRIDGES AND LOGIC
ain [cmp rst_n clk] [cmp_d rst_d clk_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

adut [cmp_d rst_d clk_d] [done_d cmp_clk_d ota_rst_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] dut
.model dut d_cosim simulation="ivlng" sim_args=["build/sg_cal.vvp"]

aout [done_d cmp_clk_d ota_rst_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done_a cmp_clk_a ota_rst_a cal_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xdone done_a 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xcmpclk cmp_clk_a 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xotarst ota_rst_a 0 0 vdd vdd ota_rst sky130_fd_sc_hd__buf_2
xcal cal_a 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xtrim5 trim5_a 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xtrim4 trim4_a 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 trim3_a 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 trim2_a 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 trim1_a 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 trim0_a 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2

* LOADS
cdone done 0 20f
ccmpclk cmp_clk 0 20f
cotarst ota_rst 0 20f
ccal cal 0 20f
ctrim5 trim5 0 20f
ctrim4 trim4 0 20f
ctrim3 trim3 0 20f
ctrim2 trim2 0 20f
ctrim1 trim1 0 20f
ctrim0 trim0 0 20f

.control
set num_threads=1
save clk rst_n cmp done cal ota_rst cmp_clk trim5 trim4 trim3 trim2 trim1 trim0
let period = 200n
tran 100p 8u

* TIMING
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_first when v(clk)=0.9 rise=1 td=$&t_release
meas tran t_compare6 when v(cmp_clk)=0.9 rise=6
meas tran t_cal when v(cal)=0.9 fall=1
meas tran t_done when v(done)=0.9 rise=1
meas tran ota_rst_at_cal find v(ota_rst) at=$&t_cal
let cycles = floor((t_done - t_first) / period) + 1
let cal_to_done = (t_done - t_cal) / period
let done_time_us = (t_done - t_release) * 1e6

* FINAL CODE
let t_read = t_done + 50n
meas tran b5 find v(trim5) at=$&t_read
meas tran b4 find v(trim4) at=$&t_read
meas tran b3 find v(trim3) at=$&t_read
meas tran b2 find v(trim2) at=$&t_read
meas tran b1 find v(trim1) at=$&t_read
meas tran b0 find v(trim0) at=$&t_read
let code = 32*(b5 gt 0.9) + 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)

echo "done_time_us = $&done_time_us"
echo "cycles = $&cycles"
echo "cal_to_done = $&cal_to_done"
echo "code = $&code"
echo "ota_rst_at_cal = $&ota_rst_at_cal"

* VERDICT
if cycles = 33 & code = 45 & ota_rst_at_cal lt 0.2 & t_compare6 lt t_cal & cal_to_done gt 0.5
  echo PASS
else
  echo FAIL
end
.endc

.end
