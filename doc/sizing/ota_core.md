# ota_core sizing

The first stage is an NMOS pair (nfet_01v8_lvt, W = 20 um, L = 1 um, 4 fingers) on a 100 uA tail, folded into PMOS sources of 100 uA each. The pair uses the low-threshold device because its common mode is VCM = 0.9 V and the tail needs about 0.25 V across it. At 2.5 uA per square the pair runs at gm/Id of about 14, so gm1 is about 0.68 mS. PMOS cascodes (pfet_01v8, W = 20 um, L = 0.5 um) fold down into NMOS cascodes (W = 36 um, L = 0.35 um) and NMOS sinks (W = 13 um, L = 1 um) of about 46 uA each. The NMOS cascodes are wide because their transconductance damps the Ahuja local loop (see the stability section).

pfet_01v8 needs about 1.15 V of gate drive for moderate inversion at tt, so every PMOS gate voltage in this cell sits near 0.6 V, and the first-stage CM sense pairs must use pfet_01v8_lvt.

## Second stage and compensation

| Device | Size | Current at tt |
|---|---|---|
| driver, nfet_01v8 | W = 38 um, L = 0.5 um, 4 fingers | 196 uA |
| load, pfet_01v8 | W = 86 um, L = 0.5 um, 8 fingers | 196 uA |
| Ahuja capacitor, cap_mim_m3_1 | 24.35 um x 24.35 um | 1.2 pF |

The cap_mim_m3_1 model gives 206 fF for a 10 um square and 1.166 pF for a 24 um square at tt, that is about 2.0 fF/um² plus 0.15 fF/um of perimeter. The Ahuja capacitor goes from each output to the source of the NMOS cascode in the same half (outp to sa, outn to sb). Current pushed into sa lowers the current that the cascode draws from x1p by the same amount, so the capacitor acts like a Miller capacitor from outp to x1p. Raising inp lowers x1p and raises outp, so this is the polarity with negative feedback. Crossed to sb it would give positive feedback.

With gm1 = 0.68 mS and Cc = 1.2 pF the OTA GBW is about 90 MHz, and 40 MHz crossover with the hold-phase feedback factor of 0.43.

## Stability in the hold phase

The loop testbench closes the OTA with the hold-phase network of the stage (Cs and Cf of three 10 um cap_mim_m3_1 units, feedback gate, SAR load, comparator and wire estimates). The differential loop gain comes from a Middlebrook double injection at the OTA inputs. The common-mode loops close inside the cell, so their margins come from the undershoot after a charge step on vctl and on x1p and x1n, read as a second-order response.

| Figure | tt |
|---|---|
| pm_deg | 99.4 |
| gm_db | 15.0 |
| ugf_mhz | 37.4 |
| cm_out_pm_deg | 76.3 (no undershoot, lower bound) |
| cm_first_pm_deg | 53.4 |

The loop gain flattens between 60 and 300 MHz. Its highest point above 100 MHz is -6.8 dB with the present cascodes and was -3.6 dB with cascodes of 9 um and 0.5 um. Above gm/Cc of the NMOS cascode the Ahuja path acts as a resistor from the output to x1, so the loop gain settles near beta x gm1 / gm of the cascode. The lightly damped pair sits on this shelf, and the phase crosses -180 degrees near 670 MHz. The measured phase margin is therefore large, but a few dB more gain on the shelf would move the crossover to the pair. The shelf height, not pm_deg, is what to watch over corners.

The output CM loop is slow and overdamped, because the output common mode is held by the Ahuja capacitors as well. The kick on x1 rings at about 250 MHz, which is the Ahuja local loop in common mode and not the first-stage CM loop itself.

## Naming of the halves

Half a holds M_inp (gate inp), fold node fa, x1p, sa and outp. x1p is the gate of the driver of outp, so it moves opposite to outp. Half b holds inn, fb, x1n, sb and outn.

## Common-mode loops

The output CM loop is a switched-capacitor CMFB. Sense capacitors of 200 fF (9.85 um square) connect outp and outn to the load gates (vctl). Switched capacitors of 100 fF (6.9 um square) are charged between vref2 and VCM on cm1 and placed between the outputs and vctl on cm2. vref2 comes from a replica PMOS (W = 1.4 um, L = 0.5 um) carrying 4.6 uA from a vbn-gated sink, sized so that the load carries the driver current at an output common mode of 0.9 V.

The first-stage CM loop senses x1p and x1n with two pfet_01v8_lvt pairs (W = 10 um, L = 1 um) against vref1, the gate voltage of a replica driver (W = 1.45 um, L = 0.5 um) fed with 5.7 uA from vbp. Each pair has a 10 uA tail from vbp. The sum of the two reference-side currents feeds a diode (W = 2.8 um, L = 1 um) that mirrors 4.6 times into each sink.

We rejected a sink split into a fixed part from vbn and a small controlled part. With a ratio of two the loop transconductance was about 0.1 mS, so the few microamps of mismatch between the PMOS sources and the tail moved x1 by 30 to 85 mV and the second-stage current by a factor of two. The fully controlled sink holds x1 within 1 mV of vref1 at tt.

## Trim DAC

Each bit has 2^k unit sinks (nfet_01v8, W = 0.5 um, L = 6.9 um, gate on vbn) and a pair of steering switches to fa (bit high) or fb (bit low). The inverters for the complements are inside the cell. Drawing current from fa acts like a positive voltage at inp, so a higher code makes v(outp) - v(outn) more positive. The unit is about gm1 x 0.488 mV / 2 = 166 nA. L = 6.4 um gave 0.521 mV average step and L = 6.8 um a largest step of 0.5003 mV at tt, so L is 6.9 um.

## Reset and wire estimates

The reset transmission gates are nfet_01v8_lvt with pfet_01v8: 2 um and 4 um between x1p and x1n, 10 um and 20 um between the outputs. Wire estimates of 4 fF sit on x1p, x1n, sa, sb, fa and fb, and 10 fF on each output.
