# Trim DAC sizing

The trim DAC has 63 equal current units. Each unit is steered to fa when its bit is high and to fb when it is low, which puts the zero of the DAC between codes 31 and 32 and gives 31.5 steps each way. The unit current comes from a replica of the input pair, driven by a fixed fraction of VCM. The difference current of the replica is divided among a reference of 82 units, and the step at the OTA input becomes a resistor ratio times VCM, scaled by a width ratio and a count of units. The gm of the input pair cancels, and with it most of the dependence on bias current and temperature.

| Part | Devices | Size |
|---|---|---|
| Drive divider | R_tdiv0 to R_tdiv21, res_high_po | 22 units of W = 0.35 um, L = 62 um, 1.38 MOhm in all, tap one unit below vcm |
| Replica tail | M_treptail, nfet_01v8 on vbn | W = 45 um, L = 2 um, 5 fingers |
| Replica pair | M_trepa (gate vcm), M_trepb (gate tdrive), nfet_01v8_lvt | W = 10 um, L = 1 um, 2 fingers each |
| Source bias | M_trepbiasn, nfet_01v8 on vbn, into M_trepbias, pfet_01v8_lvt diode | W = 9 um, L = 2 um, and W = 20 um, L = 4 um, 4 fingers |
| Replica sources | M_trepsrca, M_trepsrcb, pfet_01v8_lvt | W = 80 um, L = 4 um, 16 fingers |
| Fold devices on vbpc | M_trepcasa, M_trepcasb, pfet_01v8_lvt | W = 20 um and 40 um, L = 0.5 um |
| Subtracting mirror | M_trepmira (diode), M_trepmirb, nfet_01v8 | W = 32 um, L = 8 um, 8 fingers |
| Reference cascode | M_trefcas, nfet_01v8_lvt diode | W = 164 um, L = 0.5 um |
| Reference units | M_tref[81:0], an instance array of 82 devices, nfet_01v8 | each W = 0.5 um, L = 8 um |
| Gate filter | R_tfilt, res_high_po, and C_tfilt, cap_mim_m3_1 | W = 0.35 um, L = 100 um, and four 15.68 um squares |
| Units | M_unit0_0 and the instance arrays M_unit1[1:0] to M_unit5[31:0], nfet_01v8, 2^k for bit k | each W = 0.5 um, L = 8 um |
| Unit cascodes | M_tcas{k}, nfet_01v8_lvt | W = 2^(k+1) um, L = 0.5 um |
| Steering and complements | M_stra{k}, M_strb{k}, M_tinvp{k}, M_tinvn{k} | unchanged |

The block uses vdd, vss, vcm, vbn, vbpc, fa, fb and trim0 to trim5 of ota_core. It draws 92 uA from vdd at tt (88 to 97 uA over the corners) and 0.65 uA from VCM.

## Step

One unit moved from fb to fa changes the differential current by 2 I_unit. The step at the OTA input is therefore 2 I_unit / gm1, with gm1 = 0.64 mS for one input device at 48 uA (tt).

- The replica has two of the four 5 um fingers of each input device and five of the ten tail fingers. It runs at the pair's current density, and gm_rep = gm1 / 2.
- Its gates sit at vcm and at 21/22 of vcm. The drive is dV = 0.9 V / 22 = 40.9 mV and the difference current is dI = gm_rep dV (1 - c) = 12.8 uA, where c is the compression against gm at balance.
- dI flows into 82 reference units. With I_unit = dI / 82 the step is (2/82) (10/20) dV (1 - c) = 0.487 mV for c = 2.3 %.

The trim testbench reads its largest step 1.0 to 1.5 % above 2 I_unit / gm1 and its mean step (span / 31.5) 0.6 to 0.85 % above, from the input pair's compression at up to 15 mV of offset and the finite loop gain. We therefore aim 2 I_unit / gm1 at 0.486 mV, so the mean step of the testbench sits at the 0.488 mV nominal and the largest stays under 0.5 mV at ff_hot.

The step scales with VCM, which is a fixed reference for this reason.

## Replica, sources and subtraction

The replica drains are folded like fa and fb. Each sits on a pfet_01v8_lvt with its gate on vbpc and is fed by a 41 uA pfet_01v8_lvt source, so the fold devices carry 10.5 uA (side a) and 23.3 uA (side b). Their widths are in the ratio of these currents, which keeps both drains within 17 mV of each other at every corner. They sit 100 to 125 mV below fa and fb, where gm of an L = 1 um device has moved by less than 0.1 %. The drain match matters more than the level, because 10 mV between the replica drains moves dI by about 0.3 %.

The side-a fold current goes into a diode, and its copy is taken out of the side-b fold current at the reference node. Only dI reaches the reference. The mirror has the unit length and about the reference density, which keeps its output near the voltage of its diode.

The sources are long and run at 0.2 to 0.3 V of Vdsat, and their bias diode is fed with 10 uA by a copy of the vbn diode. At four times the diode they stay above the largest replica half current (30.7 uA at ss_cold) with the side-a fold device still carrying 8.4 uA.

No pfet_01v8 sits in the block's stack. The pfet_01v8_lvt devices have a threshold near 0.7 V at ss_cold, which the folded arrangement leaves room for.

## Reference and units

Each unit is its own W = 0.5 um, L = 8 um device, and so is each reference unit. The kit scales the corner shift of a device's threshold with its total width (the factor 0.035 x 7 / W in delvto). A single 41 um reference would carry about 10 % more current per finger than a unit at ss_cold and 9 % less at ff_hot.

The units' drains would sit at vdd less a switch Vgs (0.7 V at ss_cold, 1.3 V at ff_hot), and the reference drain at its own gate voltage. An L = 8 um unit moves by 2.8 %/V with its drain. Each bit therefore has a cascode at the same current density as the reference cascode, with its gate on the unit gate line. Both then hold their units at the reference drain voltage, 0.21 to 0.26 V, and unit and reference agree within 0.15 % at every corner.

Each unit carries 156 nA at gm/Id of about 12, and its own mismatch is about 12 x 3.356 mV / sqrt(4 um²) = 2 % sigma.

## Gate filter and power-up

The unit gate line has 100 kOhm in series and 2 pF of cap_mim_m3_1 to vss, plus about 1.6 pF of unit and cascode gates. The units are only steered and their gate never moves. The filter removes the replica's noise above its corner, which is 440 kHz at tt and 345 to 580 kHz over the corners.

The corner is set by power-up rather than by noise. Calibration starts 2.5 us after the supply ramp, and the trial of bit 4 (16.5 steps away from zero) is decided about 4.9 us after the ramp begins. By then the unit current must be within 0.1 %, which this filter meets at the corners and crossings (0.11 % short at tt, 125 C and 1.62 V, the slowest). With 150 kOhm the units were still 1.2 % short at ss_cold.

## Results

The step check is a standalone deck with the bias cell, a copy of the input pair and tail at its bias with fa and fb held at the fold voltage (a copy of one fold cascode at 45 uA), and this block with every bit high. It was run with plain ngspice (ngbehavior=hsa at start-up) on the kit's corner files. The crossings are ss, -40 C, 1.62 V with low passives, ff, 125 C, 1.62 V with low passives, and tt, 125 C, 1.62 V with high passives.

| Corner | gm1 | I_unit | Step, mean unit | Step, bit 0 unit | Compression | Filter corner | vdd current |
|---|---|---|---|---|---|---|---|
| tt | 0.642 mS | 156.0 nA | 0.486 mV | 0.485 mV | 2.3 % | 439 kHz | 92 uA |
| ss_cold | 0.737 mS | 176.3 nA | 0.479 mV | 0.478 mV | 3.0 % | 379 kHz | 88 uA |
| ss_hot | 0.536 mS | 131.2 nA | 0.489 mV | 0.489 mV | 1.7 % | 355 kHz | 91 uA |
| ff_hot | 0.554 mS | 136.1 nA | 0.492 mV | 0.492 mV | 1.7 % | 508 kHz | 97 uA |
| ss, -40 C, 1.62 V, low | 0.737 mS | 176.3 nA | 0.478 mV | 0.478 mV | 3.0 % | 577 kHz | 88 uA |
| ff, 125 C, 1.62 V, low | 0.548 mS | 134.4 nA | 0.491 mV | 0.491 mV | 1.7 % | 507 kHz | 93 uA |
| tt, 125 C, 1.62 V, high | 0.542 mS | 132.9 nA | 0.490 mV | 0.490 mV | 1.7 % | 344 kHz | 92 uA |

The compression column is taken from the replica alone with both drains at the fold voltage, against gm at balance. Against the replica's own small-signal slope it is 1.8 % at tt, 2.5 % at ss_cold and 1.3 % at 125 C. The spread of the step over the seven runs is 2.8 %, of which the compression accounts for 1.3 %.

We also ran the trim testbench (the OTA in follower feedback, offset at each of the 64 codes) with this block in place of the old DAC in the present ota_core netlist, with plain ngspice on the same corner files.

| Corner | Largest step | Smallest step | Span |
|---|---|---|---|
| tt | 0.492 mV | 0.487 mV | 15.43 mV |
| ss_cold | 0.486 mV | 0.480 mV | 15.20 mV |
| ss_hot | 0.494 mV | 0.488 mV | 15.50 mV |
| ff_hot | 0.497 mV | 0.491 mV | 15.61 mV |
| ss, -40 C, 1.62 V, low | 0.485 mV | 0.479 mV | 15.19 mV |
| ff, 125 C, 1.62 V, low | 0.497 mV | 0.490 mV | 15.58 mV |
| tt, 125 C, 1.62 V, high | 0.495 mV | 0.489 mV | 15.55 mV |

At ff_hot the testbench's operating point first settled with the input pair off (outputs near 0.27 V, tail at 1.5 mV), a state that held through 3 us of transient. That run used `.option gmin=1e-11`, which reaches the normal operating point there. The same option sends tt into the wrong state and is no general fix. The old DAC happened to converge at these corners, and a nodeset on the block's own nets did not help.

## Mismatch

The kit's models draw a threshold mismatch for each instance when MC_MM_SWITCH is 1, with sigma = sw_mm_vth0 / sqrt(W L), and the seed is set by `.option seed`. For nfet_01v8_lvt, sw_mm_vth0 is 5.456 mV um, so the replica pair has sqrt(2) x 5.456 mV / sqrt(10 um²) = 2.44 mV of offset sigma. The same pair alone (tt, seeds 1 to 200, mismatch on) gave 2.44 mV at zero drive and 6.2 % sigma of dI at the drive.

In the step check with mismatch on all devices (tt, seeds 1 to 100), the replica's dI has 6.9 % sigma (2.8 mV at the drive), and the step has 6.5 % sigma, which includes the sources, the mirror and the reference units. Seeds 1 to 20 gave 6.2 % at ss_cold and at ff_hot. This scales each die's steps and span, and the offset row's mismatch run holds its effect on the calibrated offset.

## Headroom

All devices of the block except the steering switches and the inverters are saturated. With the margin taken as |Vds| - max(|Vdsat|, 4kT/q), the least is 70 mV (the bit 0 unit at ss_cold and at its low-passive crossing), 71 mV at ss_hot and 74 to 79 mV at the other runs. The units and the reference units are the tightest because the cascodes hold them at 0.21 to 0.26 V. The replica tail keeps 88 mV at ss_hot, since it copies the OTA tail with 20 mV less across it (the replica's common mode is half the drive below vcm). Every other device keeps 219 mV or more.

## Noise

The noise testbench was not run with this block. A .noise of the step check at code 63, with fa held at the fold voltage, gives 12 nA rms of current into fa from 100 Hz to 20 MHz at tt, or 19 uV rms at the OTA input. Of this, 8 nA lies below 1 MHz, mostly the replica and reference noise that all 63 units share, and the rest is the units' own channel noise. At mid-scale the shared part cancels between fa and fb.

## Rejected options

- Unit current from the bias. The first cut's units on vbn did not follow gm/Id, so the step reached 0.650 mV at ff_hot.
- A replica loaded by a pfet_01v8_lvt mirror, with its output into the reference. The diode side of the mirror needs about 0.75 V at ss_cold, so the replica drains and the mirror drains ended about 0.3 V apart at ss_cold and at ff_hot, and the step ran from 0.32 mV (ss_cold) to 0.70 mV (ff_hot).
- One multi-finger reference. In an earlier version of the block it moved the step from 0.472 to 0.430 mV at ss_cold and from 0.496 to 0.537 mV at ff_hot, against single-unit references.
- Units without cascodes. At L = 8 um the unit current moved from 0.4 % under the reference (ss_cold) to 0.8 % over it (ff_hot), and L = 12 um still left 1 %.
- Narrower fold devices (10 um and 20 um) put the replica drains 50 to 75 mV below fa and fb, but they drifted further apart at ss_cold and widened the spread of the step from 2.6 to 2.8 %.
- A 5 uA source bias with eight-fold sources. The sources lost current against their diode, and the replica drains ended 34 mV apart at ss_cold, a spread of 3.0 %.
- A drive of 30 or 35 mV. The spread improved only from 2.4 % to 2.1 %, and the offset's share of the step grew by a third.
- A replica of 15 um for 2 mV of offset, at 50 % more current.
- A lower filter corner. The units must be within 0.1 % when bit 4 is decided (see above).
