# StrongARM comparator sizing

strongarm is a StrongARM latch followed by an SR latch. While clk is low, four pfets precharge both latch outputs (out_m, out_p) and both input-pair drains (x_m, x_p) to vdd. On the rising clk edge the tail turns on, the input pair discharges x_m and x_p at a rate set by inp and inn, and the cross-coupled pair regenerates. out_m falls when inp is higher. Two kit inverters (inv_1) turn the falling output into set or reset for a NOR2 SR latch, which holds q and qb through the next precharge.

The schematic draws the two branches as upright stacks from vdd to the tail, with the precharge devices outside them and the cross-coupling drawn as wires. Inputs and clk enter from the left, and out_m and out_p run right to the SR latch. A note beside each group gives the reason for its size.

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | |
| inp, inn | in | OTA outputs, near 0.9 V |
| clk | in | precharge while low, decide on the rising edge |
| q, qb | out | q = 1 when v(inp) > v(inn) at the rising edge, held until the next decision |

Every device has L = 0.15 um.

| W (um) | Devices |
|---|---|
| 2, in two fingers | M1 and M2 input pair, M0 tail (nfet_01v8) |
| 1 | M3 and M4 latch (nfet_01v8), M5 and M6 latch, M7 and M8 output precharge (pfet_01v8) |
| 0.5 | M9 and M10 drain precharge (pfet_01v8) |

## Sizing

The comparator offset and noise are divided by the open-loop gain that the OTA reaches during the calibration integration, so the comparator is kept small. The input pair has about 2.5 fF of channel capacitance (8.3 fF/um²) plus overlap, a few fF in all, which is the load it adds to each OTA output. The latch devices are near minimum, so the regeneration time constant is some tens of picoseconds and a millivolt decision settles well within the test's delay limit. A larger pair would lower the comparator offset, but that offset is already divided by a gain of a few hundred and the larger pair would load the OTA outputs. The drain precharge devices are half as wide as the output ones because x_m and x_p carry no output load.

We first drove a NAND2 SR latch straight from out_m and out_p. The input capacitance of a NAND2 input depends on the state of its other input, so the last decision unbalanced the two output nodes and the comparator gave wrong signs at 3 mV. The inverters between the latch outputs and the SR latch see identical states during every precharge (see the failure notes).

A 2 fF wire estimate is placed on each of out_m and out_p.

## Results

The deck tests/strongarm_decide.sp drives clk from a bench pulse (200 ps edges, 5 MHz) through 50 Ohm and a buf_2, drives the inputs through 1 kOhm around the common mode, and loads q and qb with a buf_2 each. After a -10 mV decision it applies +1, -1, +1 and -1 mV and checks q at the end of each decision and of the following precharge. The delay runs from clk at 50% to q or qb at 50% and must stay within 2 ns.

Each row comes from `tests/run_deck.sh CORNER TEMP VDD tests/strongarm_decide.sp` in the condition of its first column, with nominal passives, run on the netlist of the drawn schematic.

| Condition | Decision delay | Supply current at 5 MHz | Sign and hold |
|---|---|---|---|
| tt, 27 C, 1.8 V | 0.64 ns | 0.26 uA | pass |
| ss, -40 C, 1.62 V | 1.41 ns | 0.21 uA | pass |
| ss, 125 C, 1.62 V | 0.83 ns | 0.25 uA | pass |
| ff, 125 C, 1.98 V | 0.51 ns | 0.61 uA | pass |

Single decisions from the operating point at tt gave the right sign for ±0.2, ±3 and ±10 mV and for +0.5 mV (scratch runs of the same deck with constant inputs, not repeated on the drawn schematic, whose netlist has the same devices and nets). Offset under mismatch and input-referred noise have not been simulated.
