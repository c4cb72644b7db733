# Switch sizing

The stage uses three switch cells, and the OTA core holds the switches of its two common-mode loops as plain devices. Both transmission gate cells pair an nfet_01v8_lvt (body at vss) with a pfet_01v8_lvt (body at vdd), and so does every CMFB switch. The switch at VCM is a single nfet_01v8_lvt whose isolated p-well sits in a deep n-well and is tied to vcm, so its body terminal is vcm.

| Cell | Ports | nfet_01v8_lvt | pfet_01v8_lvt | Limit at ss, -40 C, 1.62 V |
|---|---|---|---|---|
| tgate_in | a b en enb vdd vss | W = 8 um, L = 0.15 um, nf = 2 | W = 12 um, L = 0.35 um, nf = 2 | 3 kOhm over 0.4 to 1.4 V |
| tgate_fb | a b en enb vdd vss | W = 12 um, L = 0.15 um, nf = 2 | W = 20 um, L = 0.35 um, nf = 4 | 1.5 kOhm over 0.4 to 1.4 V |
| sw_vcm | a b en vcm | W = 10 um, L = 0.5 um, nf = 2 | none | 1.5 kOhm at vcm, gate at 1.62 V |
| CMFB switch (M_sw devices of ota_core) | none, plain devices | W = 0.42 um, L = 0.35 um | W = 1 um, L = 0.35 um | R_on x 170 fF below 5 ns over 0.3 to 1.1 V |

## Sizing

The worst point of a transmission gate at ss, -40 C and 1.62 V lies just above mid-rail. There the nfet has only vdd - v of gate drive and carries the body effect of a body at ground, while the pfet has v of drive and the body effect of a body at vdd. We took the conductance per micron of each device from a DC sweep of single devices at 10 mV drain-source voltage (plain ngspice, ss, -40 C, 1.62 V) and combined the two over the signal range.

- With pfet_01v8 (L = 0.15 um) beside the nfet_01v8_lvt, W = 10 um each gives 41 kOhm at 0.96 V. Both devices are near threshold there, so 3 kOhm would need about 140 um each and 1.5 kOhm about 280 um each. We rejected this because of the gate load on the phase drivers and the junction capacitance on the OTA outputs.
- With pfet_01v8_lvt (L = 0.35 um, its minimum) W = 10 um each gives 2.1 kOhm at 0.90 V.
- The worst resistance scales close to 1/W. A wider pfet moves the worst point down to 0.88 V and flattens the curve, so the pfet is made about 1.5 times the nfet.

For sw_vcm the source sits at vcm and the body follows it, so the device has no body effect and 0.72 V of gate drive at 1.62 V. W = 10 um and L = 0.5 um give about 1 kOhm at 0.9 V. The channel charge is about W L Cox (vgs - vt), or 5 um² x 8.3 fF/um² x 0.35 V = 15 fC. Roughly half of it goes to a top-plate node of about 1.4 pF (Cs + Cf + parasitics), which is a common-mode step near 5 mV that the differential path rejects to first order. We kept W at 10 um rather than widening it for resistance, to keep that step small.

The fixed port list of sw_vcm has no vdd, so the deep n-well is tied to vcm together with the p-well. The p-well to deep n-well junction is then at zero bias and the deep n-well to substrate junction is reverse-biased by vcm. Layout must place the tie.

## CMFB switches

Every switch of the output CMFB and of the first-stage level shift moves a small MIM capacitor. The largest is the output loop's switched capacitor. It was a 6.9 um square of cap_mim_m3_1 that gives 99 fF at nominal and 114 fF at the high capacitance corner (AC check of the single device at -40 C), and is now an 8.45 um square, about 148 fF at nominal and 170 fF at that corner by the same 15 %, so that the output loop could take a larger capacitor on vctl without settling slower (doc/failures/ota_cm_out_margin_seeds.md). The level-shift capacitors were the same size or smaller. The switch must therefore keep R_on below 5 ns / 170 fF = 29 kOhm over 0.3 to 1.1 V, so the time constant stays below 5 ns. The first cut (nfet_01v8_lvt W = 0.42 um and pfet_01v8 W = 0.84 um, both L = 0.15 um) reached 2.45 MOhm at 0.9 V at ss, -40 C and 1.62 V, because pfet_01v8 has the same dead band as in the transmission gate cells.

We swept single gates of nfet_01v8_lvt and pfet_01v8_lvt, both at L = 0.35 um, at 10 mV across the switch from 0.3 to 1.1 V (plain ngspice with ngbehavior=hsa at start-up, ss, -40 C, 1.62 V). The worst point lies between 0.83 and 0.92 V, where the pfet carries most of the current, so the nfet width hardly matters there.

| nfet W | pfet W | R_on max | at |
|---|---|---|---|
| 0.42 um | 0.42 um | 53.0 kOhm | 0.92 V |
| 0.42 um | 0.84 um | 28.8 kOhm | 0.88 V |
| 0.42 um | 1 um | 25.1 kOhm | 0.86 V |
| 0.42 um | 1.26 um | 21.6 kOhm | 0.84 V |
| 0.84 um | 0.84 um | 25.5 kOhm | 0.91 V |
| 0.84 um | 1.26 um | 18.2 kOhm | 0.89 V |

We chose the nfet at its minimum width of 0.42 um and the pfet at 1 um. That gives 25.1 kOhm, or 4.3 ns with the 170 fF of the present switched capacitor, which leaves 15% margin to 5 ns at the weakest corner. Wider devices would add channel charge and load the phase drivers for little gain. The pair holds about 0.5 um² of gate, against 0.19 um² for the first cut, so its channel charge is roughly 2.6 times larger. The nfet and pfet charges are of opposite sign and partly cancel.

The CMFB switches are plain devices inside ota_core, so the test instantiates an equal kit pair. Its sizes must be kept equal to those of the M_sw devices of ota_core.

## Results

The figures come from `tests/run_deck.sh CORNER TEMP VDD tests/tgate_ron.sp`, which sets ngbehavior=hsa at start-up as signoff does. The DC sweep holds 10 mV across each switch with its gate at vdd. The transmission gate cells are swept from 0.4 to 1.4 V, sw_vcm from 0.88 to 0.92 V around vcm, and the CMFB switch from 0.3 to 1.1 V. Resistance is the worst over the sweep, with the voltage where it occurs. The CMFB time constant uses 170 fF at every corner.

| Corner | tgate_in | tgate_fb | sw_vcm | CMFB switch | CMFB time constant |
|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 2070 Ohm at 0.87 V | 1206 Ohm at 0.88 V | 1264 Ohm at 0.92 V | 25.1 kOhm at 0.86 V | 4.27 ns |
| ss, 125 C, 1.62 V | 1037 Ohm at 0.98 V | 635 Ohm at 0.98 V | 1370 Ohm at 0.92 V | 14.9 kOhm at 0.90 V | 2.53 ns |
| ff, 125 C, 1.98 V | 483 Ohm at 1.40 V | 297 Ohm at 1.40 V | 470 Ohm at 0.92 V | 6.0 kOhm at 1.10 V | 1.02 ns |
| tt, 27 C, 1.8 V | 664 Ohm at 1.14 V | 403 Ohm at 1.14 V | 534 Ohm at 0.92 V | 9.2 kOhm at 1.09 V | 1.56 ns |

Note that sw_vcm is weakest at ss, 125 C, where it keeps 9% margin to its limit.
