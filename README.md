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

The common-mode control was reworked for ss_cold (a passive output loop on a half-circuit replica, a continuous-time first-stage error amplifier, pfet_01v8_lvt loads) and the trim DAC now takes its unit current from a replica of the input pair. A whole run of `signoff run signoff/sample_gain.toml` on this design was started and stopped after the loop, settling and noise benches, because the open-loop DC sweep needs gmin stepping at every point and takes about 17 minutes a corner. The figures below are schematic, from those benches of that run, and from `signoff sim signoff/sample_gain.toml trim --corner CORNER`. Rows with no figure were not rerun on this design. A row marked open stands in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| phase_margin | 60 deg | 92.5 | 91.8 | 93.0 | 92.3 | met |
| cm_phase_margin (smaller of both loops) | 45 deg | 53.9 | 52.7 | 57.9 | 54.6 | met |
| settling, error at 90 ns | 0.05 % | 0.0020 | 0.026 | 0.078 | 0.0021 | open (ss_hot) |
| noise, estimate | 400 uVrms | 297 | 253 | 330 | 376 | met |
| trim_span | 15 mV | 15.41 | 15.20 | 15.50 | 15.58 | met |
| trim_step | 0.5 mV | 0.491 | 0.486 | 0.494 | 0.496 | met |
| dc_gain, function, power, startup, offset, calibration | | | | | | not rerun on this design |
| model, logic bench, flow, area | | | | | | open, not built yet |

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
| xschem | leaf cells as xschem schematics (ota_core, bias, clkgen, tgate_in, tgate_fb, sw_vcm, strongarm), and the scripts that type them out |
| spice | sample_gain, the stage, as hand-written SPICE |
| rtl | sg_cal, the calibration logic, and its d_cosim wrapper |
| benches | the sign-off benches, one per figure |
| tests | unit tests, short block checks, the logic bench |
| signoff | the configuration, the locked limits and the pending list |
| doc | sizing notes, design failures and the design review |

## CPU time

The per-bench times below were measured on the first cut with `/usr/bin/time signoff sim signoff/sample_gain.toml BENCH --corner tt -j 1`. They are not remeasured on the present design, whose open-loop bench takes about 17 minutes a corner (signoff/pending, openloop_runtime).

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

