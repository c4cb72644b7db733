# bias sizing

The bench sinks 10 uA out of iref, which sits on a diode-connected pfet_01v8 (W = 7.4 um, L = 1 um). Three copies of that PMOS feed the NMOS lines, and two NMOS copies of vbn feed the PMOS diodes. Each branch carries 10 uA, so the cell draws 40 uA from vdd beside the reference.

| Line | Device | Size | Current density | Value at tt |
|---|---|---|---|---|
| vbn | nfet_01v8 diode | W = 9 um, L = 2 um | 2.2 uA per square | 0.679 V |
| vbnc | nfet_01v8 diode | W = 0.68 um, L = 2 um | | 1.092 V |
| vbp | pfet_01v8 diode | W = 7.4 um, L = 1 um | 1.35 uA per square | 0.602 V |
| vbpc | pfet_01v8 diode | W = 2.7 um, L = 2 um | | 0.332 V |

The OTA's tail (W = 90 um, L = 2 um) and trim units use vbn at the vbn density, and the folding sources (W = 79 um, L = 1 um), CM tails and the vref1 replica source use vbp at the vbp density. The cascode lines come from single narrow diodes sized so that the sinks keep about 0.28 V and the folding sources about 0.26 V across them at tt, against saturation voltages of 0.13 V and 0.18 V.

We rejected the usual square-law cascode bias with a quarter-size diode, because the devices run in moderate inversion, where the quarter-size rule does not give the intended margin. A triode-stacked wide-swing reference was also rejected, because in moderate inversion the stacked device settles at a few millivolts of drain voltage. The single diodes do not track the sink voltage over corners and must be checked there.
