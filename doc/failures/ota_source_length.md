# First-stage gain lost to the wider sources

Widening the folding sources to 34 um at L = 1 um (about 114 uA, doc/failures/ota_fold_node_slew.md) cost the first stage about 4 dB. In the clean-clone CI run of that design dc_gain read 69.04 dB at ss_hot against 70 dB (83.97 mid swing, 69.04 at the ends), where it had been 74.22 dB. At ss_hot the operating point of the schematic gave the PMOS cascode an intrinsic gain of only 12.7 (L = 0.5 um), and the sources and the pair together about 42 kOhm below it, so the upper half of the first stage's output resistance (about 0.6 MOhm) set the gain, well below the lower half (about 4.3 MOhm).

We tried these, reading the gain at ss_hot from the open-loop bench on the extracted core and the headroom from the headroom tests (at least 50 mV):

| Change | dc_gain at ss_hot | Least headroom |
|---|---|---|
| none (sources W = 34 um, L = 1 um) | 69.04 dB | 68.0 mV at ss_cold |
| sink degeneration back to 3.2 kOhm (R_cmd left as it was) | not read (the sweep left the window), 72.3 dB mid swing | not run |
| PMOS cascodes L = 1 um, W = 20 um | not run | -21.7 mV (source, ss_cold) |
| PMOS cascodes L = 1 um, W = 40 um | 74.67 dB | 29.3 mV (source, ss_cold) |
| sources L = 2 um, W = 68 um | 76.49 dB | 61.4 mV (NMOS cascode, ss_hot), but the sources carried only about 100 uA at tt and x1 sat 33 mV below vref1 |
| sources L = 2 um, W = 76 um, fixed copy 8.1 um | 70.65 dB | 70.2 mV (trim unit, ss_cold) |
| the same with PMOS cascodes L = 0.75 um, W = 30 um | 73.68 dB | 60.5 mV (source, ss_cold) |

The longer PMOS cascodes need more gate voltage and take it from the sources unless they are widened in proportion. The core now has sources of W = 76 um, L = 2 um (about 112 uA at tt), PMOS cascodes of W = 30 um, L = 0.75 um, and a fixed copy into cmn of W = 8.1 um, L = 2 um, which holds x1 within 8 mV of vref1 at the four corners. The longer sources add drain capacitance at the fold nodes, so the settling error at 90 ns rose from 0.0077 to 0.0159 % at ss_hot and from 0.0154 to 0.0214 % at ff_hot. The source row is 19 um tall and 2 um long, so the PMOS ring grew by 13 um in height and 8 um in width.
