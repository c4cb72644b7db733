# clkgen cost more CPU than the rest of the stage

A 5.64 us transient of clkgen alone, with the loads of the phase test at tt and reltol=1e-4, took 370 s of CPU with `tran 1n 5.64u` on plain ngspice. That was more than half of the cost of the whole stage, which CI simulates about a hundred times.

## Cause

- The phase generator had 63 cells and 604 transistors. Every transistor of a standard cell is its own BSIM4 instance with internal nodes, and ngspice loads every instance at every Newton iteration whether it switches or not.
- 27 of the cells were clkdlybuf4s50_1 in delay chains (two eleven-cell non-overlap chains and two short lag chains). Each clock edge ran a wave of 8-transistor cells through the chains for several nanoseconds, which kept the time step small.
- Every output was driven by an inv_8, and every complement by an inv_4 and an inv_8, whatever its load (14 inv_8 alone were 224 transistors).

## Fix

- Each delay is now an inv_1 charging or discharging a cap_mim_m3_1 capacitor. The non-overlap guard is a single inv_1 fed from the driven complement cm1b or cm2b and loaded by a 20 um capacitor at the latch input. The late falling edges of p1 and p2 come from an inv_1, a smaller capacitor and a second inv_1.
- The dlxtp_1 that held cal for p1e was replaced by an O21A that keeps p1e high while cal or clk is high, and the clock input buffers were dropped.
- The drivers were sized for each line's load, with edges below 400 ps and complement skew near 100 ps at ss, -40 C.

The new cell has 39 cells and 226 transistors, and the same transient takes 45 to 48 s of CPU. The phase test passes at the four corners with at least 3.0 ns of non-overlap (ff, 125 C).

Note that with a 0.2 ns step limit (`tran 0.2n 5.64u`) the gain is smaller, 494 s before and 85 s after, because the quiet part of each cycle then costs as many time points as the edges and the cost follows the transistor count.
