# sg_cal calibration sequencer

sg_cal sets the 6-bit trim code of the OTA at power-up by a successive-approximation search. The inputs of the stage sit at VCM and the OTA runs open loop while cal is high. For each trial code the OTA outputs are shorted, released to integrate the residual offset, and read on the StrongARM comparator. Because the comparator sees the integrated output, its own offset is divided by the OTA gain.

The trim DAC raises v(outp) - v(outn) as the code rises, and codes 31 and 32 lie half a step either side of zero. A comparator decision of 1 (v(outp) > v(outn)) therefore means the trial code is too high.

## Ports

| Port | Direction | Width | Reset value | Function |
|---|---|---|---|---|
| clk | in | 1 | | 5 MHz bench clock, the rising edge starts p1 |
| rst_n | in | 1 | | asynchronous reset, active low |
| cmp | in | 1 | | comparator decision, 1 when the OTA output is positive |
| trim | out | 6 | 100000 | trim DAC code |
| cal | out | 1 | 1 | calibration mode for the phase generator |
| ota_rst | out | 1 | 1 | shorts the outputs of both OTA stages |
| cmp_clk | out | 1 | 0 | StrongARM clock, decision on its rising edge |
| done | out | 1 | 0 | calibration finished, held until reset |

Every output is a flop on the rising clk edge. rst_n clears a two-flop synchronizer asynchronously, and the synchronizer output resets the sequencer, so reset is asserted at once and released on a clock edge.

## Sequence

Each bit takes five cycles. The trial bit is set and the lower bits are cleared in the cycle that asserts ota_rst.

| Cycle of a bit | ota_rst | cmp_clk | At the end of the cycle |
|---|---|---|---|
| 1 (clear) | 1 | 0 | |
| 2 to 4 (integrate) | 0 | 0 | |
| 5 (compare) | 0 | 1 | cmp is captured, the bit is kept if cmp = 0 and cleared if cmp = 1, the next trial bit is set |

cmp is captured on the edge that lowers cmp_clk. The comparator resets only after cmp_clk has fallen, a clock-to-q and a buffer delay after that edge, so the held decision is what the flop samples. After the sixth decision cal falls on that same rising edge with ota_rst already low, and done rises one cycle later. An offset beyond the trim span ends at code 0 or 63 with done raised as usual.

## Cycle count

Counting rising clk edges after rst_n goes high:

- edges 1 and 2 release the synchronizer, while the outputs keep their reset state, which serves as the clear cycle of bit 5;
- bit 5 is decided on edge 7 and bit 0 on edge 32, where cal falls;
- done rises on edge 33.

done therefore rises between 32 and 33 clock periods after rst_n, depending on where rst_n falls within the period. The specification's limit is 64 cycles.

## d_cosim wrapper

sg_cal_cosim gives the d_cosim model one input and one output vector, because vlnggen reorders separate ports. In the instance line the first node of each list is the most significant bit, so the input list reads [cmp rst_n clk] and the output list starts with done.

| Vector | Bit | Signal |
|---|---|---|
| pins_in | 2 | cmp |
| pins_in | 1 | rst_n |
| pins_in | 0 | clk |
| pins_out | 9 | done |
| pins_out | 8 | cmp_clk |
| pins_out | 7 | ota_rst |
| pins_out | 6 | cal |
| pins_out | 5 to 0 | trim[5:0] |

The bridges use a threshold of vdd/2 and 100 ps delays and edges. Every dac_bridge output drives a sky130_fd_sc_hd__buf_2 powered from vdd, and only the buffer reaches an analog port.

## Verification

The Icarus testbench (tests/sg_cal_tb.sv) runs sg_cal against a comparator model that decides from a hidden code and answers at random while cmp_clk is low. It covers twelve hidden codes from -20 to 90, so both signs, both ends of the span and codes beyond it. Each case checks the reset values, known outputs on every cycle, done within 64 cycles, the final code, six compares with three integrate cycles before each, the release of cal with ota_rst low, and that nothing moves after done.

The smoke deck (tests/cosim_smoke.sp) runs the compiled wrapper through adc_bridge, d_cosim and dac_bridge, with kit buffers on every output, a kit inverter as the stand-in comparator output, and clk and rst_n also passed through kit buffers. The inverter input gives the decisions for code 45 (101101) during each compare cycle and the opposite answer before and after it, so a capture on the wrong edge gives a different code. The deck names the compiled file build/sg_cal.vvp relative to the folder where ngspice runs.

| Run | Result | CPU time |
|---|---|---|
| Icarus testbench | 85 passed, 0 failed, done on edge 33 in every case | 0.02 s |
| Smoke deck at tt, 1.8 V | PASS, code 45, 33 cycles, done 6.45 us after rst_n, cal to done 1.0 cycle, ota_rst at 0 V when cal falls | 37 to 43 s, about 12 s of it loading the models |

The logic bench (benches/logic.py, the rows logic_bench and logic_reset) runs sg_cal around the real-number model sg_model in Icarus (benches/sg_cal_model_tb.sv). 200 offsets drawn with a fixed seed from a 2.3 mV sigma, and two beyond the trim span, each meet a comparator model with its own offset and noise. Every case must raise done within 64 cycles, end within one code of the ideal one, keep the order of cal, ota_rst and cmp_clk, and hold its outputs for 16 cycles after done. The search keeps a bit only when cmp is low, so it ends on the code just below the zero crossing, and the calibrated residual lies between one step low and zero (mean -0.24 mV, sigma 0.14 mV from `python3 benches/logic.py`). The reset bench (benches/sg_cal_reset_tb.sv) starts every input at X and counts unknown outputs while and after reset is asserted, from power-up and in the middle of a search. The fault that keeps every trial bit gives 201 failures of 202 cases there.

The flow script (flow/run.sh, the bench flow) takes sg_cal through the kit's stock OpenROAD flow on sky130_fd_sc_hd with the slow and fast Liberty corners and a 5 % derate in the SDC. In the whole run of the README's Results section (`signoff run signoff/sample_gain.toml`, bench flow) it placed 128 cells (24 flip-flops) at 33 % utilisation, with 157.7 ns of setup slack, 0.114 ns of hold slack and no routing violation.

![routed sg_cal](../sg_cal_routed.png)

A one-bit fault that keeps every trial bit, a swapped decision sign, two integrate cycles instead of three, ota_rst left high when cal falls, and an unknown trim reset value were each applied to a scratch copy, and the testbench failed on every one. The smoke deck, run on the copy with two integrate cycles, printed FAIL (code 19, 27 cycles). These runs are not kept as cases.

## Build and run

```
iverilog -g2012 -Wall -s sg_cal_cosim -o build/sg_cal.vvp rtl/sg_cal.sv rtl/sg_cal_cosim.sv
iverilog -g2012 -Wall -s sg_cal_tb -o build/sg_cal_tb.vvp rtl/sg_cal.sv tests/sg_cal_tb.sv
vvp -n build/sg_cal_tb.vvp
ngspice -b tests/cosim_smoke.sp
```

ngspice must run in a folder that holds build/, such as the repository root.
