# enamel-track sample-and-gain stage

A fully differential switched-capacitor sample-and-gain stage with a gain of two, designed at transistor level on SKY130. It drives a 10-bit SAR converter at 5 MS/s. The amplifier is a two-stage OTA with a folded-cascode first stage, a common-source second stage and Ahuja compensation, and its offset is cancelled at every power-up by a 6-bit trim DAC that a successive-approximation calibration sets through a StrongARM comparator.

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

## Results

RESULTS_TABLE

Every figure above comes from the schematic (no block is drawn yet) with estimated wire loads. Noise is an estimate: ngspice has no periodic noise analysis, so the figure is the sampled kT/C term plus the hold-phase .noise of the transistors.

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

One run of each bench at tt, measured with `/usr/bin/time signoff sim signoff/sample_gain.toml BENCH --corner tt -j 1` on this machine, against the estimates of the plan. The whole of CI (the tests and `signoff run`) took 76 CPU-minutes and 12.5 minutes on 8 cores, inside the 120 CPU-minutes that the plan allows, so about 60 minutes on 2 cores.

| Bench | Runs in CI | CPU of one run | CPU in CI | Plan's estimate |
|---|---|---|---|---|
| openloop | 4 | 165 s | 11.0 min | 20 s a run |
| loop | 4 (and 4 for the planted fault) | 12 s | 1.6 min | 20 s a run |
| settling | 4 | 49 s | 3.3 min | 1.5 min a run |
| noise | 4 | 11 s | 0.7 min | 20 s a run |
| trim | 4 | 6 s | 0.4 min | 20 s a run |
| trim_search | 40 | 49 s | 33 min | 1 min a run |
| calibration | 4, and 2 mismatch samples at tt | 92 s | 9.2 min | 3 min a run |
| function | 4 | 27 s | 1.8 min | 1.5 min a run |
| startup | 4 | 25 s | 1.7 min | 1.5 min a run |
| tests (`make test`) | 1 | | 1.3 min | |

openloop costs most for its size because it settles the common-mode loops with a 5 us transient at reltol = 1e-4 before its DC sweep.
