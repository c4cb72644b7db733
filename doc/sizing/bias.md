# bias sizing

The bench sinks 10 uA out of iref, which sits on a diode-connected pfet_01v8 (M_ref, W = 7.4 um, L = 1 um). Two copies of that PMOS (M_pn, M_pnc) feed the NMOS diodes of vbn and vbnc, and two NMOS copies of vbn (M_np, M_npc) feed the PMOS diodes of vbp and vbpc. Each branch carries 10 uA, so the cell draws 40 uA from vdd beside the reference. The schematic draws every branch as one stack from vdd to vss and gives the reason for each size beside its device.

| Line | Diode | Size | Current density | Value at tt |
|---|---|---|---|---|
| iref | M_ref, pfet_01v8 | W = 7.4 um, L = 1 um | 1.35 uA per square | 0.603 V |
| vbn | M_nb, nfet_01v8 | W = 9 um, L = 2 um | 2.2 uA per square | 0.679 V |
| vbnc | M_nnc, nfet_01v8 | W = 0.42 um, L = 2 um | 48 uA per square | 1.254 V |
| vbp | M_pb, pfet_01v8 | W = 2.47 um, L = 1 um | 4.05 uA per square | 0.477 V |
| vbpc | M_pbc, pfet_01v8_lvt | W = 1.2 um, L = 2 um | 16.7 uA per square | 0.585 V |

The values come from the operating point of the bias netlist alone with an ideal 10 uA sink on iref (plain ngspice with ngbehavior=hsa at start-up, tt, 27 C, 1.8 V). This deck is a scratch check and is not part of the tests.

The OTA's tail (W = 90 um, L = 2 um) runs at the density of the vbn diode, and the trim units also hang on vbn. The folding sources (10.7 times the vbp diode), the CM-loop tails (equal to it) and the vref1 replica source use vbp. The cascode lines come from single diodes. The vbnc diode is narrow and runs deep in strong inversion, which puts sa near 0.51 V, and the vbpc diode is a pfet_01v8_lvt, which puts the fold nodes near 1.28 V (both at tt, see the ota_core sizing note).

We rejected the usual square-law cascode bias with a quarter-size diode, because the devices run in moderate inversion, where the quarter-size rule does not give the intended margin. A triode-stacked wide-swing reference was also rejected, because in moderate inversion the stacked device settles at a few millivolts of drain voltage. The single diodes do not track the sink voltage over corners and must be checked there.

## Headroom

Every device of the cell is meant to be saturated. We take the margin as |Vds| - max(|Vdsat|, 4kT/q), with 4kT/q = 80 mV at -40 C and 137 mV at 125 C, and ask for 50 mV. The figures come from the same scratch operating point at ss, 1.62 V and each temperature.

| Device | ss_cold Vds | ss_cold Vdsat | ss_cold margin | ss_hot Vds | ss_hot Vdsat | ss_hot margin |
|---|---|---|---|---|---|---|
| M_ref | 1296 mV | 160 mV | 1136 mV | 1079 mV | 219 mV | 860 mV |
| M_pn | 890 mV | 160 mV | 730 mV | 968 mV | 219 mV | 749 mV |
| M_pnc | 369 mV | 160 mV | 209 mV | 205 mV | 219 mV | -13 mV |
| M_nb | 728 mV | 101 mV | 628 mV | 651 mV | 165 mV | 485 mV |
| M_nnc | 1241 mV | 448 mV | 793 mV | 1405 mV | 710 mV | 695 mV |
| M_np | 217 mV | 101 mV | 116 mV | 392 mV | 165 mV | 227 mV |
| M_npc | 315 mV | 101 mV | 215 mV | 370 mV | 165 mV | 205 mV |
| M_pb | 1399 mV | 273 mV | 1126 mV | 1224 mV | 357 mV | 867 mV |
| M_pbc | 1296 mV | 517 mV | 779 mV | 1241 mV | 730 mV | 511 mV |

M_pnc fails at ss_hot. The vbnc diode needs 1.41 V of gate voltage there, which leaves M_pnc only 205 mV, and the vbnc branch drops to 9.1 uA. The tightest device at ss_cold is M_np, because vbp falls to 0.217 V. Note that iref sits at 0.32 V at ss_cold, which is all the headroom that the reference sink outside the cell gets. At tt and ff_hot every margin is above 320 mV.
