# Phase generator sizing

clkgen is built from sky130_fd_sc_hd cells, simulated at transistor level from the PDK's standard-cell SPICE, with four cap_mim_m3_1 capacitors as delay elements. A NOR latch makes the two raw phases from the bench clock (sample while clk is high, hold while it is low). Each half of the latch is released by the other phase's driven complement, cm1b or cm2b, through an inv_1 that discharges a MIM capacitor at the latch input. Because the feedback is taken after the output drivers, the non-overlap holds at the loads and not only inside the logic.

The schematic reads from left to right: the two halves of the latch with their guard capacitors, the late copies of both raw phases, one gate for each phase, and the drivers with their wire estimates. The raw phases run on vertical trunks between the late copies and the gates. The feedback lines (cm1b, cm2b, p1e and p1_d) are joined by labels, and a short note beside each device gives the reason for its size.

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

- The non-overlap is the discharge time of a guard capacitor (Chold_back or Csample_back, 20 um square, about 0.8 pF) through its inv_1 until the latch's NOR input falls below its threshold, plus a few gate delays. Only this falling edge of the feedback matters, and it uses the NMOS of the inv_1, whose delay spreads less over the corners than the PMOS.
- The raw sample phase drives p1e. p1, cm1 and rst take a late copy, the OR of the sample phase with itself delayed by an inv_1 charging a 7 um MIM capacitor and a second inv_1, so p1e falls before p1.
- In the same way p2 and cm2 take a late copy of the hold phase (5 um capacitor), and sar takes the raw hold phase, so sar falls before p2.
- Each phase has its own inverting gate (O21AI with cal_n for p1 and p2, NAND2 for sar, NOR2 for p1e and for the CMFB phases, A21OI for rst). Its output drives the true line through one inverter and the complement through a pre-driver and a second inverter. The p1e gate is a nor2_2 because it drives the inv_8 of p1e, and every other gate is the smallest of its kind.
- rst is made from the p1 pre-driver output (p1_d) and ota_rst, so it follows p1 by one gate when cal is low.
- p1e holds itself high through an O21A while cal or clk is high. A cal edge that arrives shortly after a rising clk edge therefore can never raise p1e while p2 is still high, and p1e does not dip when cal falls before the sample phase starts. p1e falls only when the sample phase ends with cal low.
- cal gates p1, p2 and sar directly. The logic changes cal shortly after a rising clk edge, within the non-overlap time and before the sample phase reaches p1.

## Sizing

We first measured an inv_1 driving a 10 um MIM capacitor (about 0.2 pF) into a second inv_1. In the four conditions of the result columns below, the NMOS edge took 0.84, 1.28, 1.24 and 0.69 ns and the PMOS edge 1.43, 2.81, 1.96 and 1.30 ns. The delay scales with the capacitor area, so the guard capacitors were sized from the fast corner, where the non-overlap is shortest, and the lag capacitors from the p1e and sar leads. A clkdlybuf4s50_1 gives only 0.25 to 0.6 ns for its 8 transistors, and dlygate4sd3_1 cannot be simulated in the cold slow condition (see the failure notes).

The loads in the testbench are the switch cells themselves: four tgate_in on p1 and p1b, four sw_vcm on p1e, two sw_vcm and two tgate_fb on p2 and p2b, two tgate_fb on sar and sarb, four small transmission gates on rst and rstb and eight small ones on each CMFB phase. Every output also carries a 20 fF wire estimate. The drivers were sized for the edge limit below in the cold slow condition, and the complement pre-drivers for a skew near 100 ps there. p1eb has no load other than its wire, but it needs the inv_2 pair to meet the same skew.

| Phase | True driver | Complement pre-driver | Complement driver |
|---|---|---|---|
| p1e | inv_8 | inv_2 | inv_2 |
| p1 | inv_4 | inv_4 | inv_6 |
| p2 | inv_6 | inv_2 | inv_6 |
| sar | inv_4 | inv_4 | inv_6 |
| rst | inv_2 | inv_2 | inv_4 |
| cm1, cm2 | inv_2 | inv_2 | inv_4 |

clkgen now has 39 cells (226 transistors) against 63 cells (604 transistors) before, when the non-overlap and lag delays were chains of clkdlybuf4s50_1.

## Simulation cost

The cost was measured on plain ngspice with `/usr/bin/time`: clkgen with the loads of the phase test, cal and ota_rst low, `.option reltol=1e-4`, a transient of 5.64 us at tt, as in the function bench. About 7 s of the time is the reading of the SKY130 library. Other simulations shared the machine, so repeated runs differ by up to 10%.

With the finer step limit the quiet part of each cycle costs as many time points as the edges, so the figure depends mostly on the transistor count and falls less than with the coarse step.

| Design | CPU, 1 ns step limit | CPU, 0.2 ns step limit |
|---|---|---|
| Clock chains of clkdlybuf4s50_1 | 370 s | 494 s |
| MIM delays | 45 to 48 s | 85 s |

## Results

The deck tests/clkgen_phases.sp checks the limits below. Non-overlap is taken between the 10% crossings of the true phases and between the 90% crossings of the complements, and the smaller value is given. Leads and skew are taken at 50%.

| Quantity | Limit |
|---|---|
| Non-overlap, each of the three below | 2 ns or more |
| p1e falling edge ahead of p1 | 0.5 to 2.5 ns |
| sar falling edge ahead of p2 | 0 or more |
| Largest complement skew | 150 ps or less |
| Slowest 10 to 90% edge | 500 ps or less |

Each column comes from `tests/run_deck.sh CORNER TEMP VDD tests/clkgen_phases.sp` in the condition of its heading, with nominal passives and a 100 ps time step, run on the netlist of the drawn schematic. All four pass.

| Quantity | tt, 27 C, 1.8 V | ss, -40 C, 1.62 V | ss, 125 C, 1.62 V | ff, 125 C, 1.98 V |
|---|---|---|---|---|
| Non-overlap, p1 and p1e off to p2 on | 3.76 ns | 5.74 ns | 5.67 ns | 2.99 ns |
| Non-overlap, p2 off to p1 and p1e on | 3.75 ns | 5.79 ns | 5.64 ns | 3.00 ns |
| Non-overlap, p2 off to p1e on as cal rises | 3.76 ns | 6.18 ns | 5.76 ns | 3.01 ns |
| p1e falling edge ahead of p1 | 0.99 ns | 2.00 ns | 1.40 ns | 0.82 ns |
| sar falling edge ahead of p2 | 0.75 ns | 1.45 ns | 1.05 ns | 0.58 ns |
| Largest complement skew | 56 ps | 109 ps | 102 ps | 77 ps |
| Slowest edge (p2 rising) | 294 ps | 398 ps | 365 ps | 277 ps |
| Supply current at 5 MHz, with loads | 24.9 uA | 21.9 uA | 22.6 uA | 29.5 uA |

The supply current is higher than with the delay chains because the guard and lag capacitors are charged every cycle (about 14 uA at tt for the two guard capacitors) and the inverters behind the slow ramps conduct for a while. It is still small against the stage's 0.7 mA.

The cal segment of the same deck checks that p1, p2 and sar stay below 10% of vdd and p1e above 90% while cal is high, that rst is high in a hold phase with ota_rst high and low in a sample phase with ota_rst low, that cm1 and cm2 keep switching, and that p1e stays high through the end of calibration.

The MIM capacitance moves between its corners by 11% down and 11.5% up. We ran the same deck once in a scratch copy of the netlist whose capacitors had their side scaled by the square root of each factor: at ff, -40 C with the maximum supply and the capacitors smaller, which gives the smallest non-overlap (2.32 ns), and in the cold slow condition with them larger, which gives the largest p1e lead (2.17 ns). Both pass.

Edges at tt (10 to 90%, ps):

| Line | Rise | Fall | Complement rise | Complement fall |
|---|---|---|---|---|
| p1 | 262 | 200 | 176 | 146 |
| p1e | 283 | 162 | 185 | 162 |
| p2 | 294 | 206 | 160 | 117 |
| sar | 236 | 139 | 149 | 129 |
| rst | 228 | 137 | 149 | 83 |
| cm1 | 259 | 190 | 163 | 159 |
| cm2 | 249 | 183 | 195 | 143 |
