# Settling of the extracted core

With the core drawn, the settling error at ss_hot rose from 0.023 % on the schematic to 0.102 % against the 0.05 % limit, with the same 1.8 pF Ahuja units. The extracted step is slower in its first 20 ns (0.35 V against 0.41 V at 10 ns), overshoots by 0.05 % instead of 0.03 %, and is still 0.1 % short at 90 ns. The Ahuja array adds about 84 fF of its own between each output and its cascode node, and each output carries about 300 fF of wiring.

We tried these on the extracted netlist of the settling bench at ss_hot, with the noise estimate at ff_hot (limit 400 uVrms) where the change touched Cc:

| Change | settling, ss_hot | noise, ff_hot |
|---|---|---|
| none (Cc 1.8 pF drawn) | 0.102 % | 391.3 uVrms |
| all x1 and output load units 10.9 um | 0.104 % | |
| x1 units 11.23 um, output units 10.31 um (totals as on the schematic) | 0.108 % | |
| output units 10.31 um | 0.110 % | |
| x1 units 11.23 um | 0.100 % | |
| Ahuja units 14.4 um | 0.063 % | |
| Ahuja units 14.0 um | 0.043 % | 399.1 uVrms |
| Ahuja units 13.6 um | 0.027 % | 403.0 uVrms |
| Ahuja units 14.0 um, output units 12.9 um | 0.037 % | 396.0 uVrms |
| Ahuja units 14.0 um, x1 units 12.9 um | 0.048 % | 395.8 uVrms |
| Ahuja units 14.0 um, five output units of 11.93 um | 0.034 % | 394.6 uVrms |

Trimming the load capacitors back to their schematic totals does not help, so the loss comes from the larger effective Cc and the slower nondominant poles, not from the loads. The core now has four 14 um Ahuja units a side (1.51 pF drawn, about 1.6 pF with the plate wiring) and five output units. The noise estimate at ff_hot then has about 1.3 % of margin, which is the tightest figure of the design. After the output replica was made to follow x1 and the first stage's fixed current was resized, it read 397.9 uVrms at ff_hot (0.5 % of margin), and three of ten mismatch seeds exceeded 400 uVrms there. The wider folding sources later raised the cascode current and brought it down again (doc/failures/ota_fold_node_slew.md, doc/seeds/noise_settling.md).
