# Switch sizing

The stage uses three switch cells. Both transmission gates pair an nfet_01v8_lvt (body at vss) with a pfet_01v8_lvt (body at vdd). The switch at VCM is a single nfet_01v8_lvt whose isolated p-well sits in a deep n-well and is tied to vcm, so its body terminal is vcm.

| Cell | Ports | nfet_01v8_lvt | pfet_01v8_lvt | Limit at ss, -40 C, 1.62 V |
|---|---|---|---|---|
| tgate_in | a b en enb vdd vss | W = 8 um, L = 0.15 um, nf = 2 | W = 12 um, L = 0.35 um, nf = 2 | 3 kOhm over 0.4 to 1.4 V |
| tgate_fb | a b en enb vdd vss | W = 12 um, L = 0.15 um, nf = 2 | W = 20 um, L = 0.35 um, nf = 4 | 1.5 kOhm over 0.4 to 1.4 V |
| sw_vcm | a b en vcm | W = 10 um, L = 0.5 um, nf = 2 | none | 1.5 kOhm at vcm, gate at 1.62 V |

## Sizing

The worst point of a transmission gate at ss, -40 C and 1.62 V lies just above mid-rail. There the nfet has only vdd - v of gate drive and carries the body effect of a body at ground, while the pfet has v of drive and the body effect of a body at vdd. We took the conductance per micron of each device from a DC sweep of single devices at 10 mV drain-source voltage (plain ngspice, ss, -40 C, 1.62 V) and combined the two over the signal range.

- With pfet_01v8 (L = 0.15 um) beside the nfet_01v8_lvt, W = 10 um each gives 41 kOhm at 0.96 V. Both devices are near threshold there, so 3 kOhm would need about 140 um each and 1.5 kOhm about 280 um each. We rejected this because of the gate load on the phase drivers and the junction capacitance on the OTA outputs.
- With pfet_01v8_lvt (L = 0.35 um, its minimum) W = 10 um each gives 2.1 kOhm at 0.90 V.
- The worst resistance scales close to 1/W. A wider pfet moves the worst point down to 0.88 V and flattens the curve, so the pfet is made about 1.5 times the nfet.

For sw_vcm the source sits at vcm and the body follows it, so the device has no body effect and 0.72 V of gate drive at 1.62 V. W = 10 um and L = 0.5 um give about 1 kOhm at 0.9 V. The channel charge is about W L Cox (vgs - vt), or 5 um² x 8.3 fF/um² x 0.35 V = 15 fC. Roughly half of it goes to a top-plate node of about 1.4 pF (Cs + Cf + parasitics), which is a common-mode step near 5 mV that the differential path rejects to first order. We kept W at 10 um rather than widening it for resistance, to keep that step small.

The fixed port list of sw_vcm has no vdd, so the deep n-well is tied to vcm together with the p-well. The p-well to deep n-well junction is then at zero bias and the deep n-well to substrate junction is reverse-biased by vcm. Layout must place the tie.

## Results

The figures come from `tests/run_deck.sh CORNER TEMP VDD tests/tgate_ron.sp` (DC sweep at 10 mV across the switch, gate at vdd). The transmission gates are swept from 0.4 to 1.4 V and sw_vcm from 0.88 to 0.92 V around vcm. Resistance is the worst over the sweep, with the voltage where it occurs.

| Corner | tgate_in | tgate_fb | sw_vcm |
|---|---|---|---|
| ss, -40 C, 1.62 V | 1965 Ohm at 0.88 V | 1202 Ohm at 0.88 V | 1231 Ohm at 0.92 V |
| ss, 125 C, 1.62 V | 1019 Ohm at 0.98 V | 619 Ohm at 0.97 V | 1358 Ohm at 0.92 V |
| ff, 125 C, 1.98 V | 481 Ohm at 1.40 V | 291 Ohm at 1.40 V | 466 Ohm at 0.92 V |
| tt, 27 C, 1.8 V | 649 Ohm at 1.14 V | 393 Ohm at 1.14 V | 527 Ohm at 0.92 V |

Note that sw_vcm is weakest at ss, 125 C, where it keeps 10% margin to its limit.
