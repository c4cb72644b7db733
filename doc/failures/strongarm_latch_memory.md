# StrongARM decisions followed the SR latch state

With a NAND2 SR latch connected directly to out_m and out_p, a +3 mV input gave q = 0 at tt, while +1 mV and +10 mV gave q = 1. The gate capacitance at a NAND2 input depends on the other input and the output, so the held state loaded the two regenerating nodes unequally and acted as an offset of a few mV. Each output now drives an inv_1 and the SR latch is built from NOR2 cells, so both regenerating nodes see the same load at every decision.
