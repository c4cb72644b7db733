# ota_core sizing

The first stage is an NMOS pair (nfet_01v8_lvt, W = 20 um, L = 1 um, 4 fingers) on a 100 uA tail, folded into PMOS sources of about 112 uA each. The sources carry more than the whole tail, so neither fold node empties while the pair slews. With 91 uA they did, and the recovery of fa and fb added about 10 ns to the step (doc/failures/ota_fold_node_slew.md). They are 2 um long and the PMOS cascodes 0.75 um, because with L = 1 um and 0.5 um the upper half of the first stage's output resistance set its gain, and the DC gain at ss_hot fell to 69.0 dB (doc/failures/ota_source_length.md). The pair uses the low-threshold device because its common mode is VCM = 0.9 V and the tail needs about 0.25 V across it. At 2.5 uA per square the pair runs at gm/Id of about 13, so gm1 is about 0.64 mS. PMOS cascodes (pfet_01v8_lvt, W = 30 um, L = 0.75 um) fold down into NMOS cascodes (W = 64 um, L = 0.2 um) and NMOS sinks (W = 26 um, L = 3 um) of about 59 uA each. The NMOS cascodes are wide because their transconductance damps the Ahuja local loop and sets the noise above gm/Cc (see the stability section).

The drain noise of the folding sources and sinks reaches x1 in full. The sinks are degenerated for that reason. The sources run at a little more gm than the pair (0.72 against 0.64 mS), which the larger cascode current pays back above the loop's crossover, where most of the hold-phase noise lies (doc/failures/ota_fold_node_slew.md).

| Device | Size | Operating point at tt (schematic, mid swing of the headroom bench) |
|---|---|---|
| folding source, pfet_01v8 | W = 76 um, L = 2 um, 4 fingers | 112 uA, Vds 0.35 V, Vdsat 0.26 V, gm 0.72 mS |
| sink, nfet_01v8 | W = 26 um, L = 3 um, 2 fingers, on 1.6 kOhm (res_high_po, W = 1 um, L = 4.5 um) | 59 uA, Vds 0.29 V, Vdsat 0.21 V, gm 0.48 mS before degeneration |
| PMOS cascode, pfet_01v8_lvt | W = 30 um, L = 0.75 um, 4 fingers | Vds 0.68 V, Vdsat 0.20 V, gm 0.51 mS |
| NMOS cascode, nfet_01v8 | W = 64 um, L = 0.2 um, 8 fingers | Vds 0.37 V, gm 1.28 mS |

The headroom comes from the cascode gates. The PMOS cascodes and the vbpc diode are pfet_01v8_lvt, which keeps the fold nodes high enough for the pair, and the narrow vbnc diode keeps sa high enough for the sinks (the bias sizing note gives both diodes). The folding sources are a multiple of the vbp diode (W = 2.47 um, L = 1 um) in current, not in shape, because they are 2 um long. The fixed copy into cmn has their length, so it tracks them over the corners.

pfet_01v8 needs about 1.15 V of gate drive for moderate inversion at tt, so the first-stage CM sense pairs must use pfet_01v8_lvt.

## Second stage and compensation

| Device | Size | Current at tt |
|---|---|---|
| driver, nfet_01v8 | W = 38 um, L = 0.5 um, 8 fingers | 250 uA |
| load, pfet_01v8_lvt | W = 86 um, L = 0.5 um, 8 fingers | 250 uA |
| Ahuja capacitor, cap_mim_m3_1 | four 14 um squares | 1.51 pF, 1.6 pF with its plate wiring |
| x1 load, cap_mim_m3_1 to vss | four 11.93 um squares | 1.17 pF |
| output load, cap_mim_m3_1 to vss | five 11.93 um squares | 1.46 pF |

The cap_mim_m3_1 model gives 206 fF for a 10 um square and 1.166 pF for a 24 um square at tt, that is about 2.0 fF/um² plus 0.15 fF/um of perimeter. Every capacitor of the core is an array of equal units, sized so that the array keeps the capacitance of the single plate that it replaced (four 14.93 um units give 1819 fF against 1818 fF for a 30 um square). The Ahuja capacitor goes from each output to the source of the NMOS cascode in the same half (outp to sa, outn to sb). Current pushed into sa lowers the current that the cascode draws from x1p by the same amount, so the capacitor acts like a Miller capacitor from outp to x1p. Raising inp lowers x1p and raises outp, so this is the polarity with negative feedback. Crossed to sb it would give positive feedback.

With gm1 = 0.64 mS and Cc = 1.6 pF the OTA GBW is about 64 MHz. The drawn Ahuja array brings about 84 fF of its own between outp and sa (plate stubs and bars), so the drawn units are 1.51 pF. Cc is above the 1.2 pF of the budget because the flat part of the hold-phase noise scales with 1/Cc. The step approaches its final value from below. Until the error amplifier of the first-stage loop had one tail a pair, a slow common-mode swing after the slew put a 0.05 to 0.1 % overshoot near 100 ns on the differential output, and the error at 90 ns moved by a factor of four between neighbouring sizes and from seed to seed (doc/failures/ota_settling_cc.md, doc/failures/ota_settling_extracted.md, doc/failures/ota_first_loop_swing.md). The whole run's figures are in the README.

The capacitors at x1 and at the outputs lower the natural frequency of the Ahuja local loop (driver, output, Cc, cascode, x1) from about 400 MHz to below gm/Cc of the cascode, where the Ahuja path still leads in phase and damps it. Without them the hold-phase noise peaked between 300 MHz and 1 GHz.

## Stability in the hold phase

The loop testbench closes the OTA with the hold-phase network of the stage (Cs and Cf of three 10 um cap_mim_m3_1 units, feedback gate, SAR load, comparator and wire estimates). The differential loop gain comes from a Middlebrook double injection at the OTA inputs. The common-mode loops close inside the cell, so their margins come from the undershoot after a charge step on vctl and on x1p and x1n, read as a second-order response.

The figures are from the loop bench in the whole run of the README (commit 7a8f553, ota_core, bias and tgate_fb extracted).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pm_deg | 79.8 | 79.1 | 81.2 | 79.2 |
| gm_db | 20.1 | 19.2 | 22.2 | 19.2 |
| ugf_mhz | 26.3 | 27.0 | 19.4 | 24.9 |
| cm_out_pm_deg | 63.4 | 62.7 | 66.5 | 62.7 |
| cm_first_pm_deg | 70.1 | 70.4 | 71.3 | 69.8 |

Above gm/Cc of the NMOS cascode the Ahuja path acts as a resistor from the output to x1, so the loop gain settles near beta x gm1 / gm of the cascode. With Cc = 1.2 pF and no capacitance at x1 this gave a shelf near -7 dB between 60 and 300 MHz with a lightly damped pair on it. With the first cut's sizes the loop gain fell steadily through that band (-10.5 dB at 100 MHz, -16 dB at 160 MHz) and the phase crosses -180 degrees near 370 MHz.

The same path sets the noise above gm/Cc. There every noise current at x1 reaches the output as i/gm of the cascode, so a narrower or longer cascode, or a lower cascode current, raises the high-frequency noise.

With the first sizes the kick on x1 rang at about 250 MHz, which is the Ahuja local loop in common mode and not the first-stage CM loop itself.

## Naming of the halves

Half a holds M_inp (gate inp), fold node fa, x1p, sa and outp. x1p is the gate of the driver of outp, so it moves opposite to outp. Half b holds inn, fb, x1n, sb and outn.

## Common-mode loops

The loads are pfet_01v8_lvt, because at ss, -40 C and 1.62 V a pfet_01v8 load would need vctl near 0.4 V, below the range of any amplifier that can set vref2. With lvt loads vctl sits at 0.80 V there and at 1.6 V at ff_hot.

The output loop is a passive switched-capacitor CMFB. Sense capacitors of 0.2 pF (9.85 um square) connect outp and outn to vctl, and eight 13.93 um units (3.2 pF) tie vctl to vdd to slow the loop for phase margin. Switched capacitors of 0.15 pF (8.45 um square) are charged between vref2 and vcm on cm1 and placed between vctl and the outputs on cm2. Its switches are transmission gates of nfet_01v8_lvt (W = 0.42 um) and pfet_01v8_lvt (W = 1 um), both L = 0.35 um (doc/sizing/switches.md).

vref2 is the gate of a half-circuit replica: two fingers of the load (W = 10.75 um each) over two fingers of the driver (W = 4.75 um each), a ratio of 1/4. One driver finger has its gate at x1p and the other at x1n, so the replica carries the current that the drivers carry at the level x1 really has, and vref2 is the load gate for that current. The first stage's common-mode error then moves vref2 with vctl and does not reach the outputs. With the gate at vref1 it did, about one to one (doc/failures/ota_output_cm_follows_x1.md). The fingers keep the widths of the load's and driver's fingers, because narrower ones left 19 mV at ss_hot. A static loop holds the replica's common drain r2d at vcm. It is an nfet_01v8_lvt pair (W = 8 um in two fingers, L = 1 um, for about 3 mV sigma) on a 4.5 um vbn tail with pfet_01v8_lvt mirror loads (W = 2 um, L = 1 um), whose output is vref2, compensated by a 10 um square Miller capacitor from r2d to vref2. The load then carries the driver's current exactly when the output sits at vcm and x1 at vref1.

vref1 is the gate of a diode-connected driver replica (W = 1.45 um, L = 0.5 um) fed from vbp by a pfet_01v8 of W = 1.85 um, L = 1 um, so it runs at the drivers' current density.

The first-stage loop is continuous-time. Its error amplifier is two differential pairs of nfet_01v8_lvt devices (W = 4 um, L = 1 um), x1p against vref1 and x1n against vref1, each on its own vbn tail (W = 2.25 um, L = 2 um, about 2 uA). The x1p and x1n devices form side a and the vref1 devices side b. A swing between x1p and x1n then moves current between the sides of each pair in opposite directions, and side a's sum stays put. With one tail under all four devices the sum grew with the square of the swing, so the slew looked like a rise of x1 to the loop (doc/failures/ota_first_loop_swing.md). The x1 level (0.70 to 0.82 V over the corners) leaves the tail 70 mV or more of headroom, so no level shift is needed (doc/failures/ota_level_shift_kicks.md). The sides' pfet_01v8_lvt diodes (W = 4 um, L = 2 um) are mirrored into cmn, side a pushing and side b pulling through an NMOS mirror (W = 4 um, L = 4 um), so the amplifier adds the difference of its sides. The bulk of cmn's current is fixed: a pfet_01v8 copy of the folding source (W = 8.1 um, L = 2 um) less an nfet_01v8 copy of half the tail (W = 5.3 um, L = 2 um). cmn is a diode (W = 2.8 um, L = 3 um) on 42.5 um of res_high_po, 1/9.3 of a sink with its degeneration. The error amplifier therefore only trims the difference between the fixed current and what the sinks need (doc/failures/ota_first_loop_fixed_current.md).

The sinks were once split into a fixed part and a controlled part (doc/failures/ota_first_stage_cm_error.md). That loop had too little transconductance. The present loop has the amplifier's full transconductance on the residual only.

## Headroom

The cascode levels come from bias (vbnc diode W = 0.6 um, vbpc diode W = 1.8 um, doc/sizing/bias.md). The headroom tests of `make test` (benches/headroom.sp with benches/headroom.py, on the schematics) print the least margin |Vds| - max(|Vdsat|, 4kT/q) of the saturated devices of ota_core and bias at mid swing. In the CI run of the README it is 60.5 mV at ss_cold, at a folding source (xm_srcb), and 71.5 mV at ss_hot, at a trim unit (xm_unit0_0).

## Trim DAC

The trim DAC takes its unit current from a replica of the input pair (doc/sizing/trim_dac.md). Drawing current from fa acts like a positive voltage at inp, so a higher code makes v(outp) - v(outn) more positive.

## Reset switches

The reset transmission gates are nfet_01v8_lvt with pfet_01v8: 2 um and 4 um between x1p and x1n, 10 um and 20 um between the outputs. The core's wiring capacitance comes from its extracted layout, so the schematic carries no wire estimates.
