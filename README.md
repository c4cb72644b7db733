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

The table below is written by `make datasheet` (scripts/datasheet.py) from the whole run that `.ci/run` made on a clean clone of commit 6a65bf0 (`signoff run signoff/sample_gain.toml` and `signoff run signoff/ota_core.toml`) at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 125 C, passives high) and ff_hot (1.98 V, 125 C, passives low). Every stage bench simulates ota_core, bias and tgate_fb as extracted from their layouts (capacitance only) and the other cells from their schematics; dc_gain comes from the core's own configuration, where every cell of its bench is drawn. The Netlist column says what each row was simulated on: extracted where every cell of the bench comes from its layout, extracted and schematic where ota_core, bias and tgate_fb are extracted and the other cells are schematics, model for the real-number model, RTL for sg_cal in Icarus and routed logic for the OpenROAD flow. Offset rows are the mean plus and minus three sigma of ten mismatch samples at each corner. Both runs end in SIGNOFF PASS. doc/datasheet.md has the minimum, typical and maximum of every row, the model's parameters and the plots.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| dc_gain | at least 70 | 87.10 | 82.91 | 73.68 | 86.62 | dB | extracted | met |
| phase_margin | at least 60 | 79.79 | 79.12 | 81.22 | 79.24 | deg | extracted and schematic | met |
| cm_phase_margin | at least 45 | 63.42 | 62.73 | 66.46 | 62.72 | deg | extracted and schematic | met |
| settling | at most 0.05 | 0.01229 | 0.0007995 | 0.01589 | 0.02139 | % | extracted and schematic | met |
| noise | at most 400 | 304.1 | 254.1 | 335.9 | 386.4 | uVrms | extracted and schematic | met |
| offset | at least -1.5, at most 1.5 | -0.8270 to 0.4576 | -0.7480 to 0.2568 | -0.9605 to 0.5949 | -0.9784 to 0.6171 | mV | extracted and schematic | met |
| offset_before_trim | no limit | -5.451 to 6.864 | -5.318 to 6.546 | -5.843 to 7.229 | -5.708 to 7.192 | mV | extracted and schematic | measured (stretch) |
| calibration_cycles | at most 64 | 33 | 33 | 33 | 33 | cycles | extracted and schematic | met |
| trim_span | at least 15 | 15.42 | 15.24 | 15.51 | 15.58 | mV | extracted | met |
| trim_step | at most 0.5 | 0.4923 | 0.4869 | 0.4952 | 0.4977 | mV | extracted | met |
| function_typical | at most 0.25 | 0.04618 |  |  |  | % FS | extracted and schematic | met |
| function | at most 0.25 | 0.04618 | 0.08538 | 0.04142 | 0.03977 | % FS | extracted and schematic | met |
| power | at most 4.5 | 1.742 |  |  |  | mW | extracted and schematic | met |
| startup | at most 25 | 3.803 | 2.056 | 4.482 | 5.566 | mV | extracted and schematic | met |
| model_agreement | at most 0.1 | 0.003500 | 0.008100 | 0.006100 | 0.001600 | % FS | model | met |
| model_sndr | at least 62 | 67.06 | 68.63 | 66.19 | 64.97 | dB | model | met (stretch) |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL | met |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL | met |
| flow_setup_slack | at least 0 | 157.7 |  |  |  | ns | routed logic | met |
| flow_hold_slack | at least 0 | 0.1138 |  |  |  | ns | routed logic | met |
| flow_violations | at most 0 | 0 |  |  |  |  | routed logic | met |
| area | no limit | 36,202 |  |  |  | um2 | extracted | measured (stretch) |
| calibration_result | at least -0.9, at most 0.9 | -0.3844 to -0.3590 |  |  |  | mV | extracted and schematic | met |

The model_sndr row is the model's own figure, because the model samples its input ideally and leaves out the tracking of the input switches. On the transistors the stage falls short of 62 dB for a full-scale sine near Nyquist at ss_cold and ss_hot.

Every planted fault is caught in that run: Ahuja capacitors crossed to the other half (schematic and layout) fail phase_margin, the first stage's tail mirror at a quarter of its ratio fails settling, a calibration that keeps every trial bit fails calibration_result on the transistors and logic_bench around the model, and a gate wire of the core's layout script moved to the wrong bias net fails lvs.

The headroom of every saturated device of ota_core and bias is checked on the schematics by `make test` at ss_cold and ss_hot (benches/headroom.sp, at least 50 mV at mid swing), because the extracted netlist renumbers the devices. The twin nets of the core's halves (x1p and x1n, sa and sb, outp and outn) match in extracted capacitance within 2 %, also a test of `make test`.

Outside CI, with ota_core, bias and tgate_fb extracted as in the benches, the shortest benches were run once at the crossings (ss at -40 C and 1.62 V with low passives, ff at 125 C and 1.62 V, tt at 125 C and 1.62 V with high passives) by `make crossings` on commit 1e8bd19, before the first stage was changed, and every limit held there (doc/crossings.md). They were not rerun on the present design.

Over ten mismatch seeds at each corner on commit 7a8f553 (`make seeds-startup-loop`, `seeds-openloop`, `seeds-settling`, `seeds-noise` and `seeds-function`, doc/seeds/), the phase margins, settling, noise, power and startup rows hold in all 40 samples (settling at most 0.034 %, noise at most 390.8 uVrms, startup at most 16.9 mV). One sample misses the dc_gain row (69.47 dB at ss_hot, seed 6). The function bench holds the trim at mid-scale, so each seed's offset before trim enters its error, and 12 of 40 samples miss the function row (0.459 % FS at worst); it was not run at the calibrated codes. Both stand in signoff/pending. The trim spread of `make seeds-trim` dates from commit 1e8bd19: every seed's largest trim step was above 0.5 mV and 12 of 40 spans fell below 15 mV, although the calibrated offset row is met. It stands in signoff/pending, with three attempts recorded in doc/seeds/trim_attempts.md.

The noise figure is an estimate: ngspice has no periodic noise analysis, so it is the sampled kT/C term plus the hold-phase .noise of the transistors integrated from 1 kHz to 10 GHz, at trim codes 0, 32 and 63, the worst reported. At ff_hot it has 3.4 % of margin (386.4 uVrms). The folding sources carry more than the tail, so the fold nodes hold through the slew, and the first-stage error amplifier has a tail for each pair, so the swing at x1 does not read as common mode (doc/failures/ota_fold_node_slew.md, doc/failures/ota_first_loop_swing.md). Before these changes three of ten seeds missed both the noise row at ff_hot and the settling row at ss_hot.

## Layout

ota_core, bias and tgate_fb are drawn by Magic Tcl scripts (`make layout`), and every stage bench simulates their extracted netlists (capacitance only). The core is 238.2 um x 152.0 um, 36,202 um2 by signoff's area figure, against the 25,000 um2 budget of the plan, so its area stands in signoff/pending with the six attempts on it (doc/area_attempts.md). doc/layout.md describes the floorplan, the channel and the checks.

![ota_core layout](doc/ota_core_layout.png)

The picture is generated by `make layout-png` from the GDS that `make layout` writes.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stay open, the last line is `SIGNOFF OPEN`, and signoff/pending lists each open row with its best figure and reason.

## Use

Run the stage at the typical corner and print its results:

```
make stage
```

Pass the tests (unit tests, switch, clock and comparator checks, the headroom and twin-net checks, the logic bench in Icarus, the d_cosim smoke run, then `signoff run` on every configuration in signoff/, both at once):

```
make check
```

Write the datasheet (doc/datasheet.md with its plots in doc/datasheet/, and doc/results_table.md) from the last whole run of both configurations. It installs matplotlib into build/venv:

```
make datasheet
```

The tools are those of the machine: ngspice, xschem, Icarus Verilog, Magic, KLayout and OpenROAD, with the SKY130 PDK under PDK_ROOT. `.ci/run` runs the same checks from a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics drawn with wires (ota_core, bias, clkgen, tgate_in, tgate_fb, sw_vcm, strongarm) |
| layout | the Magic Tcl scripts that draw ota_core, bias and tgate_fb, the core's extraction script and its twin-net test |
| spice | sample_gain, the stage, as hand-written SPICE |
| rtl | sg_cal, the calibration logic, its d_cosim wrapper, and sg_model, the real-number model of the stage |
| flow | the OpenROAD flow of sg_cal on sky130_fd_sc_hd |
| benches | the sign-off benches, one per figure |
| tests | unit tests, short block checks, the logic bench |
| signoff | the configuration, the locked limits and the pending list |
| doc | the datasheet, sizing notes, design failures, the layout notes and the design review |

## CPU time

`.ci/run` on a clean clone of commit 7a8f553 with an empty HOME (the build with the layouts, the tests four at a time, then `signoff run` on both configurations at once) took 33.1 minutes of wall time and 201 CPU-minutes (11,949 s user and 97 s system), measured with /usr/bin/time -v on 8 cores. Two mismatch runs outside CI (`make seeds-startup-loop` and `make seeds-rows`, five simulations at once under nice) shared the machine for the whole of it, so the wall times below are longer than on an idle machine. 201 CPU-minutes are 25 minutes on 8 cores. Both configurations ended in SIGNOFF PASS.

The wall time of each bench run of sample_gain in that CI run, summed over its runs and read from the first and last file times of each run folder (the runs shared the cores, so each is longer than it would be alone):

| Bench | Runs | Sum of run times |
|---|---|---|
| calibration | 6 | 136.5 min |
| trim_search | 40 | 89.3 min |
| settling | 4 | 16.3 min |
| openloop | 4 | 9.2 min |
| loop | 4 | 8.2 min |
| model | 4 | 7.3 min |
| startup | 4 | 6.4 min |
| function | 4 | 5.8 min |
| trim | 4 | 2.8 min |
| noise | 4 | 2.3 min |
| flow | 1 | 1.1 min |
| logic | 1 | 0.1 min |

The extracted core makes every transient about three times slower than on the schematics. In this run the six calibration runs, each a whole power-up calibration, took the most wall time, and trim_search, with ten mismatch samples at four corners, the next most. Its transient runs with a 4 ns step bound, which moved the offsets of tt sample 1 by under 3 uV and saved a third of its time. The open-loop bench reads the gain in three short windows (at both ends of the swing and in the middle), because every point of its DC sweeps needs gmin stepping under the simulator's hsa mode.
