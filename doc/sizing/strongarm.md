# StrongARM comparator sizing

strongarm is a StrongARM latch followed by an SR latch. While clk is low, four pfets precharge both latch outputs (out_m, out_p) and both input-pair drains (x_m, x_p) to vdd. On the rising clk edge the tail turns on, the input pair discharges x_m and x_p at a rate set by inp and inn, and the cross-coupled pair regenerates. out_m falls when inp is higher. Two kit inverters (inv_1) turn the falling output into set or reset for a NOR2 SR latch, which holds q and qb through the next precharge.

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | |
| inp, inn | in | OTA outputs, near 0.9 V |
| clk | in | precharge while low, decide on the rising edge |
| q, qb | out | q = 1 when v(inp) > v(inn) at the rising edge, held until the next decision |

| Device | Type | W / L (um) |
|---|---|---|
| M1, M2 input pair | nfet_01v8 | 2 / 0.15, nf = 2 |
| M0 tail | nfet_01v8 | 2 / 0.15, nf = 2 |
| M3, M4 latch | nfet_01v8 | 1 / 0.15 |
| M5, M6 latch | pfet_01v8 | 1 / 0.15 |
| M7, M8 output precharge | pfet_01v8 | 1 / 0.15 |
| M9, M10 drain precharge | pfet_01v8 | 0.5 / 0.15 |

## Sizing

The comparator offset and noise are divided by the open-loop gain that the OTA reaches during the calibration integration, so the comparator is kept small. The input pair at W = 2 um and L = 0.15 um has about 2.5 fF of channel capacitance (8.3 fF/um²) plus overlap, a few fF in all, which is the load it adds to each OTA output. The latch devices are near minimum, so the regeneration time constant is some tens of picoseconds and a 1 mV decision takes well under the 2 ns target. A larger pair would lower the comparator offset, but that offset is already divided by a gain of a few hundred and the larger pair would load the OTA outputs.

We first drove a NAND2 SR latch straight from out_m and out_p. The input capacitance of a NAND2 input depends on the state of its other input, so the last decision unbalanced the two output nodes and the comparator gave wrong signs at 3 mV. The inverters between the latch outputs and the SR latch see identical states during every precharge (see the failure notes).

A 2 fF wire estimate is placed on each of out_m and out_p.

## Results

The figures come from `tests/run_deck.sh CORNER TEMP VDD tests/strongarm_decide.sp`. clk comes from a bench pulse (200 ps edges, 5 MHz) through 50 Ohm and a buf_2, the inputs are driven through 1 kOhm around 0.9 V, and q and qb each drive a buf_2. After a -10 mV decision the deck applies +1, -1, +1 and -1 mV and checks q at the end of each decision and of the following precharge. The delay runs from clk at 50% to q or qb at 50%.

| Corner | Decision delay at 1 mV | Supply current at 5 MHz | Sign and hold |
|---|---|---|---|
| tt, 27 C, 1.8 V | 0.64 ns | 0.26 uA | pass |
| ss, -40 C, 1.62 V | 1.40 ns | 0.21 uA | pass |
| ss, 125 C, 1.62 V | 0.82 ns | 0.25 uA | pass |
| ff, 125 C, 1.98 V | 0.51 ns | 0.63 uA | pass |

Single decisions from the operating point at tt gave the right sign for ±0.2, ±3 and ±10 mV and for +0.5 mV (scratch runs of the same deck with constant inputs). Offset under mismatch and input-referred noise have not been simulated.
