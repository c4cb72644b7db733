# Mismatch spreads

The files in this folder are written by `make seeds-trim` and `make seeds-startup-loop`, which run benches/seed_spread.py over seeds 1 to 10 at tt, ss_cold, ss_hot and ff_hot on the schematics. The runs that made trim.md and startup_loop.md are named at the top of each file.

The rows trim_span, trim_step and startup are judged by signoff at the nominal corners only, and they are met there. With mismatch, some samples miss the same limits. We list them here because the generated tables give only the least and greatest value.

| Figure | Limit | Nominal worst | Samples past the limit | Worst sample |
|---|---|---|---|---|
| trim.step_max_mv | at most 0.5 mV | 0.496 (ff_hot) | 40 of 40 | 0.698 (tt, seed 4) |
| trim.span_mv | at least 15 mV | 15.20 (ss_cold) | 8 of 40 (seeds 1 and 4 at every corner) | 13.75 (ss_cold, seed 4) |
| startup.vocm_error_mv | at most 25 mV | 19.2 (ff_hot) | 6 of 40 (tt seed 9, ff_hot seeds 3, 6, 8, 9 and 10) | 34.8 (ff_hot, seed 9) |
| loop.cm_pm_deg | at least 45 deg | 50.7 (ss_cold) | none | 47.9 (ss_cold) |

- The largest trim step is about 0.11 mV above its nominal value on average, at every corner. These runs do not say which code pair holds it. Note that the sampled calibration row (offset) is the one that judges whether the trim still reaches zero.
- The output common-mode error after start-up has a sigma of 4 mV at ss_cold and about 9 mV at the other corners, on top of a nominal error of 2 to 19 mV. Every sample at ff_hot prints settle_us = 5.199, so the output loop is not within 5 mV at 5 us there.
- The common-mode loop margins have a sigma of 0.5 to 1.3 degrees, and the first-stage loop stays near 67 degrees.
