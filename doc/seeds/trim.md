# Mismatch spread of trim

Seeds 1 to 10 at each corner, with ota_core, bias, tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics, from `signoff sim signoff/sample_gain.toml trim --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 6 --out build/seeds/trim`.

| Figure | Corner | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|---|
| trim.step_max_mv | tt | 10 of 10 | 0.5187 | 0.5785 | 0.5503 | 0.01912 |
| trim.step_max_mv | ss_cold | 10 of 10 | 0.5144 | 0.5737 | 0.5456 | 0.019 |
| trim.step_max_mv | ss_hot | 10 of 10 | 0.5166 | 0.5737 | 0.5464 | 0.01954 |
| trim.step_max_mv | ff_hot | 10 of 10 | 0.5209 | 0.5805 | 0.5525 | 0.01924 |
| trim.span_mv | tt | 10 of 10 | 14.52 | 16.73 | 15.43 | 0.7358 |
| trim.span_mv | ss_cold | 10 of 10 | 14.35 | 16.51 | 15.24 | 0.7252 |
| trim.span_mv | ss_hot | 10 of 10 | 14.59 | 16.9 | 15.54 | 0.7583 |
| trim.span_mv | ff_hot | 10 of 10 | 14.65 | 16.93 | 15.6 | 0.7494 |
