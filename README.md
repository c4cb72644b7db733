# enamel-track sample-and-gain stage

A fully differential switched-capacitor sample-and-gain stage with a gain of two, designed at transistor level on SKY130. It drives a 10-bit SAR converter at 5 MS/s. The amplifier is a two-stage OTA with a folded-cascode first stage, a common-source second stage and Ahuja compensation, and its offset is cancelled at every power-up by a 6-bit trim DAC that a successive-approximation calibration sets through a StrongARM comparator. The trim DAC's unit current comes from a replica of the input pair, so the step follows the pair's gm over process and temperature.

```
          p1                     p2
 inp ──o─/ ─┬── Cs ──┬─────────────────────┐
       │    │        │ sa         ┌──────┐  │
       └─/ ─┴── Cf ──┼───────────▶│-     │  ├──▶ outp ──▶ SAR (1 pF)
            └─/ p2 ──┼────────────│ OTA  │──┘
                     │  p1e       │      │
                    vcm          ▶│+     │──▶ outn ──▶ SAR (1 pF)
 inn ── (mirror of the positive side, summing node sb)
                                  └──┬───┘
  clk ─▶ clkgen ─▶ p1 p1e p2 rst cm1 cm2 sar_trk        trim[5:0]
  iref ─▶ bias ─▶ vbn vbnc vbp vbpc          outp/outn ─▶ strongarm ─▶ cmp ─▶ sg_cal
```

In the sample phase (clk high) the bottom plates of Cs and Cf track the input while the top plates sit at vcm, and both OTA stages are reset. The top-plate switches open first on p1e. In the hold phase (clk low) Cs goes to vcm and Cf closes around the OTA, so the output is twice the sampled input. The rising clk edge starts the sample phase. The SAR converter samples the output on the falling edge of sar_trk, which falls no later than the hold phase ends.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | in | differential input, 1 Vpp differential at full scale, common mode at vcm |
| outp, outn | out | to the SAR converter, 2 Vpp differential at full scale |
| vcm | in | 0.9 V reference, fixed over supply |
| iref | in | 10 uA reference current, sunk by the bench |
| clk | in | 5 MHz, high in the sample phase |
| cal, ota_rst, cmp_clk | in | from sg_cal: calibration mode, OTA reset, comparator strobe |
| trim0 to trim5 | in | trim code from sg_cal, trim5 the MSB, zero between codes 31 and 32 |
| cmp | out | comparator decision to sg_cal, high when outp is above outn |
| sar_trk, sar_trkb | out | SAR tracking switch, high in the hold phase, falls ahead of p2 |

A higher trim code makes v(outp) - v(outn) more positive. sg_cal keeps a trial bit when cmp is low.

## Results

Every figure below comes from the schematics (no block is drawn yet) with estimated wire loads, in one whole run of `signoff run signoff/sample_gain.toml` at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 125 C, passives high) and ff_hot (1.98 V, 125 C, passives low). Offset rows are the mean plus and minus three sigma of ten mismatch samples at each corner. headroom is printed by the openloop bench and is no row of the specification. A row marked open stands in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typical, settled error | 0.25 % FS | 0.045 | | | | met |
| function, settled error | 0.25 % FS | 0.045 | 0.090 | 0.055 | 0.054 | met |
| power | 4.5 mW | 1.70 | | | | met |
| dc_gain, least over the swing | 70 dB | 83.1 | 78.4 | 71.0 | 83.6 | met |
| phase_margin | 60 deg | 90.8 | 90.0 | 91.3 | 90.6 | met |
| cm_phase_margin, smaller of both loops | 45 deg | 51.9 | 50.7 | 56.4 | 52.6 | met |
| settling, error at 90 ns | 0.05 % | 0.0012 | 0.0075 | 0.019 | 0.0038 | met |
| noise, estimate | 400 uVrms | 301 | 256 | 335 | 381 | met |
| offset after calibration, worst bound | ±1.5 mV | 0.44 | -0.98 | 0.45 | 0.27 | met |
| offset_before_trim (stretch), worst bound | none | -7.36 | 6.44 | 6.55 | 6.82 | printed |
| calibration_cycles | 64 cycles | 33 | 33 | 33 | 33 | met |
| calibration_result (own row, 2 samples at tt) | ±0.9 mV | -0.33, -0.36 | | | | met |
| trim_span | 15 mV | 15.41 | 15.20 | 15.50 | 15.58 | met |
| trim_step | 0.5 mV | 0.491 | 0.486 | 0.494 | 0.496 | met |
| startup, output common mode at 5 us | 25 mV | 13.3 | 2.1 | 9.3 | 19.2 | met |
| headroom at the operating point (openloop bench) | 50 mV at ss_cold and ss_hot | 69.5 | 68.5 | 71.5 | 78.5 | printed |
| model_agreement, model_sndr | | | | | | open, no model yet |
| logic_bench, logic_reset | | | | | | open, no bench around the model yet |
| flow_setup_slack, flow_hold_slack, flow_violations | | | | | | open, no flow yet |
| area (stretch) | | | | | | not drawn yet |

Both planted faults are caught in that run. Ahuja capacitors crossed to the other half fail phase_margin, and a calibration logic that keeps every trial bit fails calibration_result.

Outside CI, the shortest benches were run once at the crossings (ss at -40 C and 1.62 V with low passives, ff at 125 C and 1.62 V, tt at 125 C and 1.62 V with high passives) by `make crossings`, and every limit holds there; the tightest is cm_phase_margin at 48.4 deg (doc/crossings.md). The ten-seed spreads of `make seeds-startup-loop` and `make seeds-trim` are in doc/seeds/. Over those seeds the startup error reaches 34.8 mV at ff_hot, every seed's largest trim step is above 0.5 mV, and two seeds' span is below 15 mV, although the calibrated offset row is met. Both stand in signoff/pending.

The startup error is the static error of both loops plus the switches' charge injection. The output loop is not yet within 5 mV at 5 us at tt, ss_hot and ff_hot (settle_us prints 5.199, its "not settled" value), so the 25 mV row holds with 6 mV of margin at ff_hot.

The least headroom over the ±1 V output swing is below zero at ss_hot, where the load of the high output has 0.22 V across it at 1.62 V. That is expected by the budget, and the gain row, which is taken over the whole swing, is still met there (71.0 dB).

The noise figure is an estimate: ngspice has no periodic noise analysis, so it is the sampled kT/C term plus the hold-phase .noise of the transistors integrated from 1 kHz to 10 GHz, at trim codes 0, 32 and 63, the worst reported.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stay open, the last line is `SIGNOFF OPEN`, and signoff/pending lists each open row with its best figure and reason.

## Use

Run the stage at the typical corner and print its results:

```
make stage
```

Pass the tests (unit tests, switch, clock and comparator checks, the logic bench in Icarus, the d_cosim smoke run, then `signoff run` on every configuration in signoff/):

```
make check
```

The tools are those of the machine: ngspice, xschem, Icarus Verilog, Magic, KLayout and OpenROAD, with the SKY130 PDK under PDK_ROOT. `.ci/run` runs the same checks from a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics (ota_core, bias, clkgen, tgate_in, tgate_fb, sw_vcm, strongarm); clkgen and strongarm are still typed out by the scripts in xschem/generate |
| spice | sample_gain, the stage, as hand-written SPICE |
| rtl | sg_cal, the calibration logic, and its d_cosim wrapper |
| benches | the sign-off benches, one per figure |
| tests | unit tests, short block checks, the logic bench |
| signoff | the configuration, the locked limits and the pending list |
| doc | sizing notes, design failures and the design review |

## CPU time

The per-bench times below were measured on the first cut with `/usr/bin/time signoff sim signoff/sample_gain.toml BENCH --corner tt -j 1`. They are not remeasured on the present design, except openloop, which now takes 140 s at tt. Every point of its DC sweeps needs gmin stepping under the simulator's hsa mode because of the static loop that sets vref2, so its sweeps were shortened to about 700 points. The whole run of the Results section took 29 minutes of wall time on 8 cores that other simulations shared. `.ci/run` on a clean clone with an empty HOME (the tests, then `signoff run` on both configurations) took 29.3 minutes of wall time and 149 CPU-minutes, measured with /usr/bin/time while the seed runs outside CI shared the machine. That is over the plan's 120 CPU-minutes, so on two cores CI would take about 75 minutes.

| Bench | Runs in CI | CPU of one run (first cut) |
|---|---|---|
| openloop | 4 | 164 s |
| loop | 4, and 4 for a planted fault | 8 s |
| settling | 4 | 58 s |
| noise | 4 | 4 s |
| trim | 4 | 6 s |
| trim_search | 40 | 55 s |
| calibration | 4, 2 mismatch samples at tt, 2 for a planted fault | 96 s |
| function | 4 | 30 s |
| startup | 4 | 29 s |

