# Mismatch spreads

Each file here except the last two is written by a make target that runs benches/seed_spread.py over seeds 1 to 10 at tt, ss_cold, ss_hot and ff_hot, with ota_core, bias and tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics. The command that made each file is named at its top.

| File | Target | Design |
|---|---|---|
| startup_loop.md | `make seeds-startup-loop` | commit 7a8f553, the design of the README's table |
| openloop.md | `make seeds-openloop` | the same |
| settling.md | `make seeds-settling` | the same |
| noise.md | `make seeds-noise` | the same |
| function.md | `make seeds-function` | the same |
| trim.md | `make seeds-trim` | commit 1e8bd19, before the folding sources were widened; not rerun since |
| noise_settling.md | by hand | commit 99a167c, with the folding sources at L = 1 um |
| trim_attempts.md | by hand | three attempts on the trim step, on the schematics before the core was drawn |

signoff judges these rows at the nominal corners, where they are met. With mismatch the samples give the figures below. The generated tables give only the least and greatest value, so the samples past a limit were read from each sample's log under build/seeds.

| Figure | Limit | Nominal worst | Samples past the limit | Worst sample |
|---|---|---|---|---|
| openloop.gain_db | at least 70 dB | 73.68 (ss_hot) | 1 of 40 (ss_hot, seed 6) | 69.47 (ss_hot, seed 6) |
| loop.pm_deg | at least 60 deg | 79.12 (ss_cold) | none | 77.72 (ss_cold) |
| loop.cm_pm_deg | at least 45 deg | 62.72 (ff_hot) | none | 61.58 (ss_cold) |
| settling.error_pct | at most 0.05 % | 0.0214 (ff_hot) | none | 0.0340 (ff_hot) |
| noise.total_uvrms | at most 400 uVrms | 386.4 (ff_hot) | none | 390.8 (ff_hot) |
| startup.vocm_error_mv | at most 25 mV | 5.6 (ff_hot) | none | 16.9 (ff_hot) |
| function.error_pct_fs | at most 0.25 % FS | 0.085 (ss_cold) | 12 of 40 (seeds 3, 5 and 9 at every corner) | 0.459 (ss_cold, seed 5) |
| function.power_mw | at most 4.5 mW (tt) | 1.742 (tt) | none | 2.026 (ff_hot) |
| trim.step_max_mv | at most 0.5 mV | 0.498 (ff_hot, commit 1e8bd19) | 40 of 40 | 0.580 (ff_hot, seed 3) |
| trim.span_mv | at least 15 mV | 15.24 (ss_cold, commit 1e8bd19) | 12 of 40 | 14.35 (ss_cold, seed 10) |

- The DC gain moves with mismatch by a sigma of 2 to 2.7 dB at every corner, in the middle of the swing as much as at its ends, because the mismatch sets the operating points of the first stage's cascodes. At ss_hot, where the load is in triode at the top of the swing, seed 6 reads 69.47 dB. It stands in signoff/pending.
- The output common-mode error 5 us after power-up has a sigma of 3.4 to 4.2 mV. x1 sits within 16 mV of vref1 (sigma about 6 mV), above the plan's 10 mV budget for it at three sigma. Since vref2's replica follows x1, that error does not reach the outputs (doc/failures/ota_output_cm_follows_x1.md, doc/failures/ota_first_loop_integrator.md).
- The offset and calibration rows are sampled by signoff itself over the same ten seeds in every CI run.
- The function bench holds the trim at mid-scale, so with mismatch each seed's offset before trim enters its error, and seeds 3, 5 and 9 miss the function row at every corner. The stage in use is calibrated first, but the function bench was not run at each seed's calibrated code. This stands in signoff/pending.
- Every seed's largest trim step was 0.014 to 0.08 mV above 0.5 mV on commit 1e8bd19, and the calibrated offset row, which is what the trim serves, is met. The trim spread stands in signoff/pending.
