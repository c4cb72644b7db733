# ota_core sizing

The first stage is an NMOS pair (nfet_01v8_lvt, W = 20 um, L = 1 um, 4 fingers) on a 100 uA tail, folded into PMOS sources of 100 uA each. The pair uses the low-threshold device because its common mode is VCM = 0.9 V and the tail needs about 0.25 V across it. At 2.5 uA per square the pair runs at gm/Id of about 13, so gm1 is about 0.64 mS. PMOS cascodes (pfet_01v8_lvt, W = 20 um, L = 0.5 um) fold down into NMOS cascodes (W = 64 um, L = 0.2 um) and NMOS sinks (W = 26 um, L = 3 um) of about 46 uA each. The NMOS cascodes are wide because their transconductance damps the Ahuja local loop and sets the noise above gm/Cc (see the stability section).

The folding sources and sinks are sized for noise, not for swing. Their drain noise reaches x1 in full, so at their current they must run at a lower gm than the pair.

| Device | Size | Operating point at tt |
|---|---|---|
| folding source, pfet_01v8 | W = 26.3 um, L = 1 um, 8 fingers | Vds 0.52 V, Vdsat 0.30 V, gm 0.56 mS |
| sink, nfet_01v8 | W = 26 um, L = 3 um, 2 fingers, on 3.2 kOhm (res_high_po, W = 1 um, L = 9 um) | Vds 0.36 V, gm 0.43 mS before degeneration |
| NMOS cascode, nfet_01v8 | W = 64 um, L = 0.2 um, 2 fingers | Vds 0.24 V, gm 1.0 mS |

The headroom comes from the cascode gates. The PMOS cascodes and the vbpc diode (W = 1.2 um, L = 2 um) are pfet_01v8_lvt, which puts the fold nodes at 1.28 V. The vbnc diode is 0.42 um wide (L = 2 um), which puts sa near 0.51 V. Every device on vbp (sources, vbp diode of W = 2.47 um, CM-loop tails, vref1 replica) has L = 1 um, and the sources are 10.7 times the diode. vbp sits at 0.48 V at tt.

pfet_01v8 needs about 1.15 V of gate drive for moderate inversion at tt, so the first-stage CM sense pairs must use pfet_01v8_lvt.

## Second stage and compensation

| Device | Size | Current at tt |
|---|---|---|
| driver, nfet_01v8 | W = 38 um, L = 0.5 um, 4 fingers | 196 uA |
| load, pfet_01v8 | W = 86 um, L = 0.5 um, 8 fingers | 196 uA |
| Ahuja capacitor, cap_mim_m3_1 | 31.5 um x 31.5 um | 2.0 pF |
| x1 load, cap_mim_m3_1 to vss | 24 um x 24 um | 1.17 pF |
| output load, cap_mim_m3_1 to vss | 24 um x 24 um | 1.17 pF |

The cap_mim_m3_1 model gives 206 fF for a 10 um square and 1.166 pF for a 24 um square at tt, that is about 2.0 fF/um² plus 0.15 fF/um of perimeter. The Ahuja capacitor goes from each output to the source of the NMOS cascode in the same half (outp to sa, outn to sb). Current pushed into sa lowers the current that the cascode draws from x1p by the same amount, so the capacitor acts like a Miller capacitor from outp to x1p. Raising inp lowers x1p and raises outp, so this is the polarity with negative feedback. Crossed to sb it would give positive feedback.

With gm1 = 0.64 mS and Cc = 2.0 pF the OTA GBW is about 51 MHz, and the loop crosses over at 22.5 MHz with the hold-phase feedback factor of 0.43. Cc is above the 1.2 pF of the budget because the flat part of the hold-phase noise scales with 1/Cc, and the settling error at 90 ns stays at 0.0095% (tt) and 0.020% (ss_hot).

The capacitors at x1 and at the outputs lower the natural frequency of the Ahuja local loop (driver, output, Cc, cascode, x1) from about 400 MHz to below gm/Cc of the cascode, where the Ahuja path still leads in phase and damps it. Without them the hold-phase noise peaked between 300 MHz and 1 GHz.

## Stability in the hold phase

The loop testbench closes the OTA with the hold-phase network of the stage (Cs and Cf of three 10 um cap_mim_m3_1 units, feedback gate, SAR load, comparator and wire estimates). The differential loop gain comes from a Middlebrook double injection at the OTA inputs. The common-mode loops close inside the cell, so their margins come from the undershoot after a charge step on vctl and on x1p and x1n, read as a second-order response.

| Figure | tt | ff_hot | ss_hot |
|---|---|---|---|
| pm_deg | 90.3 | 85.7 | 85.1 |
| gm_db | 29.4 | 29.1 | 31.3 |
| ugf_mhz | 22.5 | 21.3 | 16.3 |
| cm_out_pm_deg | 66.7 | 76.3 (no undershoot, lower bound) | 70.3 |
| cm_first_pm_deg | 70.1 | 76.3 (no undershoot, lower bound) | 72.0 |

Above gm/Cc of the NMOS cascode the Ahuja path acts as a resistor from the output to x1, so the loop gain settles near beta x gm1 / gm of the cascode. With Cc = 1.2 pF and no capacitance at x1 this gave a shelf near -7 dB between 60 and 300 MHz with a lightly damped pair on it. With the present sizes the loop gain falls steadily through that band (-10.5 dB at 100 MHz, -16 dB at 160 MHz) and the phase crosses -180 degrees near 370 MHz.

The same path sets the noise above gm/Cc. There every noise current at x1 reaches the output as i/gm of the cascode, so a narrower or longer cascode, or a lower cascode current, raises the high-frequency noise.

The output CM loop is slow and overdamped, because the output common mode is held by the Ahuja capacitors as well. With the first sizes the kick on x1 rang at about 250 MHz, which is the Ahuja local loop in common mode and not the first-stage CM loop itself.

## Naming of the halves

Half a holds M_inp (gate inp), fold node fa, x1p, sa and outp. x1p is the gate of the driver of outp, so it moves opposite to outp. Half b holds inn, fb, x1n, sb and outn.

## Common-mode loops

The output CM loop is a switched-capacitor CMFB. Sense capacitors of 200 fF (9.85 um square) connect outp and outn to the load gates (vctl). Switched capacitors of 100 fF (6.9 um square) are charged between vref2 and VCM on cm1 and placed between the outputs and vctl on cm2. vref2 comes from a replica PMOS (W = 1.4 um, L = 0.5 um) carrying 4.6 uA from a vbn-gated sink, sized so that the load carries the driver current at an output common mode of 0.9 V.

The first-stage CM loop senses x1p and x1n with two pfet_01v8_lvt pairs (W = 10 um, L = 1 um) against vref1, the gate voltage of a replica driver (W = 1.45 um, L = 0.5 um) fed with about 5 uA from vbp (W = 1.23 um). Each pair has a 10 uA tail from vbp (W = 2.47 um). The sum of the two reference-side currents feeds a diode (W = 5.45 um, L = 3 um) that mirrors into each sink, and the other side feeds an equal diode. Each diode sits on 15.4 kOhm of res_high_po (W = 1 um, L = 47.4 um), which is the sink degeneration scaled by the width ratio of 4.77.

The degeneration is kept at 3.2 kOhm, because with 4.3 kOhm the operating point of the loop testbench stops with the outputs at 1.3 V (doc/failures/ota_hold_noise.md).

We rejected a sink split into a fixed part from vbn and a small controlled part. With a ratio of two the loop transconductance was about 0.1 mS, so the few microamps of mismatch between the PMOS sources and the tail moved x1 by 30 to 85 mV and the second-stage current by a factor of two. The fully controlled sink holds x1 within 2 mV of vref1 at tt.

## Trim DAC

Each bit has 2^k unit sinks (nfet_01v8, W = 0.5 um, L = 6.9 um, gate on vbn) and a pair of steering switches to fa (bit high) or fb (bit low). The inverters for the complements are inside the cell. Drawing current from fa acts like a positive voltage at inp, so a higher code makes v(outp) - v(outn) more positive. The unit is about gm1 x 0.488 mV / 2 = 166 nA. L = 6.4 um gave 0.521 mV average step and L = 6.8 um a largest step of 0.5003 mV at tt, so L is 6.9 um.

## Reset and wire estimates

The reset transmission gates are nfet_01v8_lvt with pfet_01v8: 2 um and 4 um between x1p and x1n, 10 um and 20 um between the outputs. Wire estimates of 4 fF sit on x1p, x1n, sa, sb, fa and fb, and 10 fF on each output.
