# Phase generator sizing

clkgen is built from sky130_fd_sc_hd cells only and is simulated at transistor level from the PDK's standard-cell SPICE. A NOR latch makes the two raw phases from the bench clock (sample while clk is high, hold while it is low). Each half of the latch is released by the other phase's driven output, cm1 or cm2, delayed by a chain of eleven clkdlybuf4s50_1 cells. Because the feedback is taken after the output drivers, the non-overlap holds at the loads and not only inside the logic.

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | cell power, VPWR and VPB to vdd, VGND and VNB to vss |
| clk | in | bench clock, high in the sample phase |
| cal | in | calibration mode from the logic |
| ota_rst | in | OTA reset request from the logic, used while cal is high |
| p1, p1b | out | input switches, sample phase, off while cal is high |
| p1e, p1eb | out | top-plate switches, sample phase with an early falling edge, on while cal is high |
| p2, p2b | out | hold phase, off while cal is high |
| rst, rstb | out | OTA reset switches, p1 when cal is low and ota_rst when cal is high |
| cm1, cm1b, cm2, cm2b | out | sample and hold phases for the switched-capacitor CMFB, never gated by cal |
| sar, sarb | out | SAR tracking switch, hold phase with an early falling edge, off while cal is high |

## Timing

- The raw sample phase drives p1e directly. p1, cm1 and rst take a late copy, the OR of the sample phase with itself delayed by three clkdlybuf4s50_1 cells, so p1e falls about 1 ns before p1.
- In the same way p2 and cm2 take a late copy of the hold phase (two cells), and sar takes the raw hold phase, so sar falls before p2.
- Each phase has its own inverting gate (NAND2 with cal_n for p1, p2 and sar, NOR2 for p1e, MUX2I for rst). Its output drives the true line through an inv_8 and the complement through an inv_4 and an inv_8, so the complement lags by one inv_4 delay.
- cal reaches p1e through a transparent-high latch (dlxtp_1) that is open only in the sample phase. A cal edge that arrives shortly after a rising clk edge therefore can never raise p1e while p2 is still high, and p1e does not dip at the end of calibration.
- cal gates p1, p2 and sar directly. The logic changes cal shortly after a rising clk edge, within the non-overlap time and before the sample phase reaches p1.

## Sizing

We measured clkdlybuf4s50_1 first (falling edge, 5 fF load): 0.35 ns at tt, 0.56 ns at ss, -40 C, 1.62 V and 0.29 ns at ff, 125 C, 1.98 V. The non-overlap is the chain delay plus about four gate delays, so eleven cells give about 3.5 ns at tt and keep 2 ns at ff with margin. Seven cells gave 2.4 ns at tt, which left too little for the fast corner. dlygate4sd3_1 would give a longer delay per cell, but its pfet_01v8_hvt has no valid model at ss, -40 C (see the failure notes).

The loads in the testbench are the switch cells themselves: four tgate_in on p1 and p1b, four sw_vcm on p1e, two sw_vcm and two tgate_fb on p2 and p2b, two tgate_fb on sar and sarb, four small transmission gates on rst and rstb and eight small ones on each CMFB phase. The heaviest line is p1e at about 0.2 pF of gate, which an inv_8 drives with a 0.26 ns rising edge at tt. Every output also carries a 20 fF wire estimate.

## Results

The figures come from `tests/run_deck.sh CORNER TEMP VDD tests/clkgen_phases.sp` with a 100 ps time step. Non-overlap is taken between the 10% crossings of the true phases and between the 90% crossings of the complements, and the smaller value is given. The same deck at tt with a 25 ps step gave 3.76 ns and 3.69 ns, so the 100 ps figures are about 0.15 ns low.

| Quantity | tt, 27 C, 1.8 V | ss, -40 C, 1.62 V | ff, 125 C, 1.98 V | Check |
|---|---|---|---|---|
| Non-overlap, p1 and p1e off to p2 on | 3.62 ns | 6.07 ns | 3.39 ns | 2 ns or more |
| Non-overlap, p2 off to p1 and p1e on | 3.59 ns | 5.96 ns | 3.32 ns | 2 ns or more |
| Non-overlap, p2 off to p1e on as cal rises | 3.62 ns | 6.27 ns | 3.31 ns | 2 ns or more |
| p1e falling edge ahead of p1 | 1.00 ns | 1.55 ns | 0.82 ns | 0.5 to 2.5 ns |
| sar falling edge ahead of p2 | 0.86 ns | 1.46 ns | 0.71 ns | 0 or more |
| Largest complement skew at 50% | 88 ps | 136 ps | 85 ps | 150 ps or less |
| Slowest 10 to 90% edge (p1e rising) | 257 ps | 360 ps | 259 ps | 500 ps or less |
| Supply current at 5 MHz, with loads | 14.8 uA | 12.4 uA | 19.2 uA | |

The cal segment of the same deck checks that p1, p2 and sar stay below 10% of vdd and p1e above 90% while cal is high, that rst is high in a hold phase with ota_rst high and low in a sample phase with ota_rst low, that cm1 and cm2 keep switching, and that p1e stays high through the end of calibration. It passes at all three corners.

Edges at tt (10 to 90%, ps):

| Line | Rise | Fall | Complement rise | Complement fall |
|---|---|---|---|---|
| p1 | 148 | 129 | 138 | 108 |
| p1e | 257 | 174 | 112 | 85 |
| p2 | 219 | 146 | 141 | 115 |
| sar | 190 | 87 | 117 | 127 |
| rst | 114 | 128 | 103 | 75 |
| cm1 | 111 | 106 | 147 | 82 |
| cm2 | 143 | 105 | 146 | 86 |
