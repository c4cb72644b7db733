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

Every figure below comes from the schematics (no block is drawn yet) with estimated wire loads, in one whole run of `signoff run signoff/sample_gain.toml` at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). Offset rows are the mean plus and minus three sigma of ten mismatch samples at each corner. A row marked open stands in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typical, settled error | 0.25 % FS | 0.037 | | | | met |
| function, settled error | 0.25 % FS | 0.037 | 18.3 | 0.045 | 0.065 | open (ss_cold) |
| power | 4.5 mW | 1.26 | | | | met |
| dc_gain, least over the swing | 70 dB | 93.2 | 9.9 | 74.6 | 91.6 | open (ss_cold) |
| phase_margin | 60 deg | 90.3 | no value | 85.0 | 85.5 | open (ss_cold) |
| cm_phase_margin | 45 deg | 66.7 | no value | 70.4 | 76.3 (bound) | open (ss_cold) |
| settling, error at 90 ns | 0.05 % | 0.0095 | 7.2 | 0.020 | 0.0005 | open (ss_cold) |
| noise, estimate | 400 uVrms | 292 | no value | 313 | 358 | open (ss_cold) |
| offset after calibration | ±1.5 mV | -0.90 to 0.30 | -7.3 to 10.7 | -1.05 to 0.54 | -0.96 to 0.41 | open (ss_cold) |
| offset_before_trim (stretch) | none | -5.9 to 5.0 | -1.1 to 1.3 | -6.0 to 4.9 | -6.1 to 5.1 | printed |
| calibration_cycles | 64 cycles | 33 | 33 | 33 | 33 | met |
| calibration_result (own row, 2 samples at tt) | ±0.9 mV | -0.59, -0.29 | | | | met |
| trim_span | 15 mV | 15.45 | 6.1 | 15.36 | 20.3 | open (ss_cold) |
| trim_step | 0.5 mV | 0.494 | 0.196 | 0.491 | 0.650 | open (ff_hot) |
| startup, output common mode at 5 us | 25 mV | 1.8 | 650 | 3.5 | 33.7 | open (ss_cold, ff_hot) |
| model_agreement, model_sndr | | | | | | open, no model yet |
| logic_bench, logic_reset | | | | | | open, no bench around the model yet |
| flow_setup_slack, flow_hold_slack, flow_violations | | | | | | open, no flow yet |
| area (stretch) | | | | | | not drawn yet |

At ss_cold the output common mode settles near 0.25 V with the CMFB control node below ground, so the second-stage loads run out of range and every transistor row fails there. That corner, the trim reference that tracks gm/Id and the drawn core come next.

The noise figure is an estimate: ngspice has no periodic noise analysis, so it is the sampled kT/C term (170 uVrms at tt, with the capacitors of the netlist at the corner) plus the hold-phase .noise of the transistors integrated from 1 kHz to 10 GHz (238 uVrms at tt).

Two faults are planted. A calibration logic that keeps every trial bit is caught by calibration_result (14 and 17 mV). Ahuja capacitors crossed to the other half move pm_deg to -66 deg at tt, but the fault can't count while phase_margin fails at ss_cold.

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

One run of each bench at tt, measured with `/usr/bin/time signoff sim signoff/sample_gain.toml BENCH --corner tt -j 1` on this machine, against the estimates of the plan. The whole of CI (`.ci/run` on a clean clone: the tests and `signoff run`) took 70 CPU-minutes and 12.3 minutes on 8 cores, inside the 120 CPU-minutes that the plan allows, so about 50 minutes to spare and about 35 minutes of wall time on 2 cores.

| Bench | Runs in CI | CPU of one run | CPU in CI | Plan's estimate of one run |
|---|---|---|---|---|
| openloop | 4 | 164 s | 10.9 min | 20 s |
| loop | 4, and 4 for a planted fault | 8 s | 1.1 min | 20 s |
| settling | 4 | 58 s | 3.9 min | 1.5 min |
| noise | 4 | 4 s | 0.3 min | 20 s |
| trim | 4 | 6 s | 0.4 min | 20 s |
| trim_search | 40 | 55 s | 36.7 min | 1 min |
| calibration | 4, 2 mismatch samples at tt, 2 for a planted fault | 96 s | 12.8 min | 3 min |
| function | 4 | 30 s | 2.0 min | 1.5 min |
| startup | 4 | 29 s | 1.9 min | 1.5 min |
| tests (`make test`) | 1 | | 1.3 min | |

openloop costs most for its size because it settles the common-mode loops with a 5 us transient at reltol = 1e-4 before its DC sweep.
