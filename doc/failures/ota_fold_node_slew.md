# Fold nodes emptied by the slew

The folding sources carried about 91 uA against the 100 uA tail. On the 1 V step of the settling bench the pair steers the whole tail to one side for the first 20 ns, so that side's source could not supply it and its fold node fell by about 0.8 V (fa - fb reached -830 mV at ss_hot, seed 5, extracted core). After the slew, fa and fb took about 10 ns to recover, which showed as a plateau near 90 % of the step at 30 to 40 ns. The error at 90 ns was 0.043 % at ss_hot nominal and up to 0.113 % over the ten seeds, against 0.05 %.

We widened the sources from 26.3 um to 34 um (about 114 uA at tt), above the whole tail, and the fixed copy into cmn from 6.25 um to 8.08 um in the same ratio. fa - fb now stays within about 0.35 V, and the plateau is gone. The sinks carry the difference, about 61 uA, and on the 3.2 kOhm degeneration they fell out of saturation at ss_cold (-7 mV of headroom in the headroom test), so the degeneration went to 1.6 kOhm (L = 4.5 um) and R_cmd to 42.5 um in the same ratio. With 2.0 kOhm (L = 5.5 um) the headroom at tt was only 41.8 mV.

The larger cascode current also lowered the hold-phase noise, because the noise above the loop's crossover reaches the output through 1/gm of the NMOS cascodes. On the extracted netlist of the noise bench at ff_hot, code 0, the hold-phase part went from 335.1 to 316.3 uVrms nominal and from 344.4 to 318.1 uVrms at seed 5.

The step then still carried a slow overshoot near 100 ns, which the next note explains (doc/failures/ota_first_loop_swing.md). The wider sources also cost the first stage about 4 dB of gain, so they were made 2 um long and the PMOS cascodes 0.75 um (doc/failures/ota_source_length.md).
