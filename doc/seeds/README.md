# Mismatch spreads

The files trim.md and startup_loop.md are written by `make seeds-trim` and `make seeds-startup-loop`, which run benches/seed_spread.py over seeds 1 to 10 at tt, ss_cold, ss_hot and ff_hot, with ota_core, bias and tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics. The runs that made trim.md and startup_loop.md are named at the top of each file. trim_attempts.md records three attempts on the trim step, run on the schematics before the core was drawn. noise_settling.md holds ten seeds of the noise bench at ff_hot and of the settling bench at ss_hot, the corners where those rows are tightest, read from the runs by hand.

The rows trim_span, trim_step, startup, cm_phase_margin, noise and settling are judged by signoff at the nominal corners only, and they are met there. With mismatch, some samples miss the trim, noise and settling limits. We list them here because the generated tables give only the least and greatest value. The per-sample figures were read from each sample's run.log under build/seeds.

| Figure | Limit | Nominal worst | Samples past the limit | Worst sample |
|---|---|---|---|---|
| trim.step_max_mv | at most 0.5 mV | 0.498 (ff_hot) | 40 of 40 | 0.580 (ff_hot, seed 3) |
| trim.span_mv | at least 15 mV | 15.24 (ss_cold) | 12 of 40 (seeds 4 and 10 at every corner, seed 6 at tt and ss_cold, seeds 7 and 8 at ss_cold) | 14.35 (ss_cold, seed 10) |
| startup.vocm_error_mv | at most 25 mV | 4.1 (ff_hot) | none | 16.3 (ff_hot, seed 4) |
| loop.cm_pm_deg | at least 45 deg | 51.2 (ss_cold) | none | 49.6 (ss_cold) |
| noise.total_uvrms | at most 400 uVrms | 397.95 (ff_hot) | 3 of 10 at ff_hot (seeds 1, 5 and 7); other corners not run | 405.81 (ff_hot, seed 5) |
| settling.error_pct | at most 0.05 % | 0.0430 (ss_hot) | 3 of 10 at ss_hot (seeds 1, 5 and 7); other corners not run | 0.1132 (ss_hot, seed 5) |

- Every seed's largest trim step is 0.014 to 0.08 mV above 0.5 mV, and the span's sigma is about 0.75 mV at every corner. The calibrated offset row (offset), which is what the trim serves and which signoff samples over the same ten seeds, is met. On the schematics before the core was drawn the largest step's sigma was nearly three times larger (0.053 against 0.019 mV at tt), with the span's sigma about the same; why was not looked into.
- The output common-mode error 5 us after power-up has a sigma of 4 to 5 mV at every corner, with seed 4 the largest at each. x1 sits within 16 mV of vref1 (sigma about 6.5 mV), above the plan's 10 mV budget for it at three sigma; since vref2's replica follows x1, that error no longer reaches the outputs (doc/failures/ota_output_cm_follows_x1.md, doc/failures/ota_first_loop_integrator.md).
- The output loop's margin has a sigma of about 1 degree, and the first-stage loop stays near 68 degrees.
