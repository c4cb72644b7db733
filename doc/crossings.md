# Crossings

The stage is signed off at tt, ss_cold, ss_hot and ff_hot. The ranges of the specification also allow crossings that none of those corners holds, so we ran the shortest bench of every block once at three of them, outside CI, with ota_core, bias, tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics. The test decks of the switches, clkgen and strongarm were run as scratch benches of `signoff sim`, because tests/run_deck.sh names one of the kit's library sections, and those pair ss and ff transistors with typical passives only.

| Crossing | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ss_cold_low_passives | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 125 C | low |
| tt_hot_high_passives | tt | 1.62 V | 125 C | high |

## Results

A limit named by a row is the specification's, judged by signoff at the crossing. The power row is bound at the typical corner only, so its verdict here is for reference. Every figure of a test deck is held to the deck's own limits before it prints PASS or FAIL. Note that the switches hold no passive devices, and tgate_ron takes the CMFB time constant with 170 fF (the high capacitance corner) whatever the corner, so its ss_cold_low_passives figures are those of the ss_cold test in CI.

| Block | Figure | Unit | Limit | ss_cold_low_passives | ff_hot_low_supply | tt_hot_high_passives |
|---|---|---|---|---|---|---|
| ota_core and bias | loop.pm_deg | deg | phase_margin, at least 60 | 86.22 (met) | 89.38 (met) | 89.98 (met) |
| ota_core and bias | loop.cm_pm_deg | deg | cm_phase_margin, at least 45 | 52.48 (met) | 57.28 (met) | 61.01 (met) |
| ota_core and bias | loop.cm_out_pm_deg | deg | reported | 52.48 | 57.28 | 61.01 |
| ota_core and bias | loop.cm_first_pm_deg | deg | reported | 68.12 | 69.2 | 70.23 |
| ota_core and bias | trim.span_mv | mV | trim_span, at least 15 | 15.2 (met) | 15.55 (met) | 15.53 (met) |
| ota_core and bias | trim.step_max_mv | mV | trim_step, at most 0.5 | 0.4855 (met) | 0.4953 (met) | 0.4947 (met) |
| whole stage | function.error_pct_fs | % FS | function, at most 0.25 | 0.0495 (met) | 0.05578 (met) | 0.04256 (met) |
| whole stage | function.power_mw | mW | power, at most 4.5 | 1.414 (met) | 1.487 (met) | 1.494 (met) |
| switches | tgate_ron.ron_in_max | Ohm | in the test's PASS | 2070 | 683.1 | 824.8 |
| switches | tgate_ron.ron_fb_max | Ohm | in the test's PASS | 1206 | 420.1 | 506.9 |
| switches | tgate_ron.ron_vcm_max | Ohm | in the test's PASS | 1264 | 1058 | 1198 |
| switches | tgate_ron.tau_cm | ns | in the test's PASS | 4.266 | 1.568 | 1.937 |
| clkgen | clkgen_phases.nonoverlap_12 | ns | in the test's PASS | 5.153 | 3.233 | 5.055 |
| clkgen | clkgen_phases.nonoverlap_21 | ns | in the test's PASS | 5.169 | 3.223 | 5.016 |
| clkgen | clkgen_phases.nonoverlap_cal | ns | in the test's PASS | 5.54 | 3.243 | 5.065 |
| clkgen | clkgen_phases.p1e_lead | ns | in the test's PASS | 1.787 | 0.968 | 1.243 |
| clkgen | clkgen_phases.skew_max | ps | in the test's PASS | 105.4 | 102 | 89.1 |
| clkgen | clkgen_phases.edge_max | ps | in the test's PASS | 392.2 | 321.1 | 318.8 |
| clkgen | clkgen_phases.clkgen_idd | uA | reported | 20.13 | 21.7 | 24.77 |
| strongarm | strongarm_decide.decision_delay | ns | in the test's PASS | 1.412 | 0.5481 | 0.6569 |
| strongarm | strongarm_decide.strongarm_idd | uA | reported | 0.2078 | 0.3927 | 0.2781 |
| switches | tgate_ron | | PASS from the test | PASS | PASS | PASS |
| clkgen | clkgen_phases | | PASS from the test | PASS | PASS | PASS |
| strongarm | strongarm_decide | | PASS from the test | PASS | PASS | PASS |

## Commands

Each crossing was one command, from the project's root. The configuration is written by runs/crossings.py from signoff/sample_gain.toml, with the test decks added as benches and the crossings added as corners.

- ss_cold_low_passives: `signoff sim build/crossings/crossings.toml loop trim function tgate_ron clkgen_phases strongarm_decide --corner ss_cold_low_passives -j 2 --out build/crossings/ss_cold_low_passives` (exit 0)
- ff_hot_low_supply: `signoff sim build/crossings/crossings.toml loop trim function tgate_ron clkgen_phases strongarm_decide --corner ff_hot_low_supply -j 2 --out build/crossings/ff_hot_low_supply` (exit 0)
- tt_hot_high_passives: `signoff sim build/crossings/crossings.toml loop trim function tgate_ron clkgen_phases strongarm_decide --corner tt_hot_high_passives -j 2 --out build/crossings/tt_hot_high_passives` (exit 0)

## Misses

Every limit holds at the three crossings.
