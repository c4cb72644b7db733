# Hold-phase noise above the budget

With the sizes of the Ahuja ringing fix, the noise row gave 490 uVrms at tt (kT/C 170 uVrms, hold phase 460 uVrms against a budget of 210). The density was about 37 nV/rtHz up to 10 MHz but stayed at 12 to 16 nV/rtHz from 100 MHz to 600 MHz, with a bump near 400 MHz, and the band from 300 MHz to 1 GHz alone carried 318 uVrms.

There were two causes.

- Above gm/Cc of the NMOS cascode the Ahuja path acts as a transconductance from the output back into x1, so every noise current at x1 (input pair, folding source, sink, cascode) reaches the output as i/gm of the cascode. The local loop formed by the driver and this path is a lightly damped pair near 400 MHz, and it peaks that plateau.
- In the flat band the folding sources (0.94 mS, Vds 0.26 V) and the sinks (0.44 mS, Vds 0.36 V) had almost no headroom, so both ran at a gm/Id close to that of the input pair and together added more noise than the pair itself.

## Fix

We lowered the natural frequency of the local pair with capacitance at x1 and at the output, and we gave the folding sources and sinks headroom so that they could run at a lower gm for their current.

- The PMOS cascodes and the vbpc diode are pfet_01v8_lvt. The fold nodes drop from 1.54 V to 1.28 V, so the source Vds grows to 0.52 V.
- Every device on vbp (sources, vbp diode, CM-loop tails, vref1 replica) is a third as wide, so the sources run at a Vdsat of 0.30 V and 0.56 mS.
- The vbnc diode is 0.42 um wide, so sa moves from 0.36 V to about 0.5 V. The sinks are W = 26 um, L = 3 um with 3.2 kOhm of res_high_po below each, and the CM-loop diodes carry the same degeneration scaled by the mirror ratio.
- The NMOS cascodes are W = 64 um, L = 0.2 um.
- Each x1 node and each output has a 24 um cap_mim_m3_1 square (1.17 pF) to vss.
- Cc is 2.0 pF (31.5 um square). The settling margin allowed it, and it lowers the flat part.

The signoff runs with the final sizes gave the following.

| Figure | tt | ff_hot | ss_hot |
|---|---|---|---|
| noise total, uVrms | 292.3 | 357.7 | 313.3 |
| hold phase, uVrms | 237.7 | 289.2 | 254.3 |
| kT/C, uVrms | 170.1 | 210.5 | 182.9 |
| pm_deg | 90.3 | 85.7 | 85.1 |
| gm_db | 29.4 | 29.1 | 31.3 |
| cm_pm_deg | 66.7 | 76.3 | 70.3 |
| settling error_pct | 0.0095 | | 0.020 |

At tt the open-loop gain is 93.2 dB, and the trim bench gives a largest step of 0.494 mV and a span of 15.43 mV. The loop gain no longer has a shelf above 60 MHz. It falls through -10.5 dB at 100 MHz, and its phase crosses -180 degrees near 370 MHz. The noise bench cannot find the hold operating point at ss_cold, with the old sizes as well, so ss_cold was not checked. vbp falls to 0.22 V there (0.33 V with the old sizes), which leaves less headroom for the vbp sink in the bias cell.

## Attempts

Figures are at tt. Rows marked "deck" are the bench's own hold deck and loop deck rerun in plain ngspice with the changed netlist, and the rest are signoff runs.

| Change, on top of the row above | hold uVrms | total uVrms | pm_deg | gm_db | cm_pm_deg | Run |
|---|---|---|---|---|---|---|
| sizes of the ringing fix | 459.7 | 490.1 | 99.7 | 14.6 | 55.5 | signoff |
| NMOS cascode 48 / 0.25 um | 436.0 | 467.9 | 98.3 | 15.5 | 61.0 | signoff |
| plain 60 fF, 150 fF, 300 fF, 500 fF at x1 (probe only, removed) | 415, 395, 378, 366 | 449, 430, 414, 404 | 97.5 to 91.3 | 16.9 to 22.7 | 62 to 64 | signoff |
| PMOS cascode and vbpc diode in pfet_01v8_lvt, fold node 1.29 V | 439.2 | 471.0 | 98.6 | 16.2 | 61.5 | signoff |
| vbp devices a third as wide (source 26.3 um) | 421.2 | 454.2 | 99.8 | 16.6 | 60.6 | signoff |
| sa raised, sink 13 / 3 um, CM diode 2.8 um | 397.3 | 432.1 | 99.2 | 17.5 | 62.1 | signoff |
| CM diode 3.0 um (x1 was 8 mV low, driver at 173 uA) | 406.3 | 440.5 | | | | signoff |
| x1 capacitor 12.2, 15.7, 20 um | 350.5, 340.2, 332.9 | 389.6, 380.3, 373.8 | 95.1, 92.2, 87.8 | 23.2, 25.6, 28.3 | 68.7 to 70.3 | signoff |
| output capacitor 10, 14 um (x1 15.7 um) | 329.0, 321.6 | 370.4, 363.8 | 91.5, 90.9 | 25.1, 24.8 | 69.6, 69.9 | signoff |
| NMOS cascode 64 / 0.2 um, output 18 um, x1 19 um | 305.3 | | 85.4 | 26.8 | 70.9 | deck |
| Cc 1.4 pF (26.3 um) | 292.9 | | 89.1 | 26.9 | 72.5 | deck |
| Cc 1.6 pF (28.2 um) | 282.7 | 329.9 | 91.8 | 26.9 | 74.2 | signoff |
| sink 26 / 3 um on 4.3 kOhm, CM diodes 5.6 / 3 um on 20 kOhm | 270.8 | | not valid, see below | | | deck |
| Cc 2.0 pF, x1 and output 24 um, CM diode 5.45 um | 238.6 | 293.0 | not valid, see below | | | signoff |
| degeneration 3.2 kOhm and 15.4 kOhm | 237.7 | 292.3 | 90.3 | 29.4 | 66.7 | signoff |

The row with Cc 1.6 pF reached 407.9 uVrms at ff_hot, which is why the later rows went on. An output capacitor of 30 um gave 228 uVrms, but we did not take it because it adds 1.8 pF to each output.

With 4.3 kOhm of degeneration, the operating point of the loop testbench fell back on the pseudo-transient solution and stopped with the outputs at 1.3 V. With 2.2 to 3.9 kOhm it converges to 0.89 V, and with 5.1 kOhm it fails as well. A nodeset on the outputs gives 0.89 V with 4.3 kOhm too, so the 1.3 V point is not a second equilibrium. The degeneration is 3.2 kOhm to keep away from it.
