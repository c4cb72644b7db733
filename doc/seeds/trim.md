# Mismatch spread of trim

Seeds 1 to 10 at each corner, on the schematics, from `signoff sim signoff/sample_gain.toml trim --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 2 --out build/seeds/trim`.

| Figure | Corner | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|---|
| trim.step_max_mv | tt | 10 of 10 | 0.5539 | 0.6977 | 0.6083 | 0.05263 |
| trim.step_max_mv | ss_cold | 10 of 10 | 0.5501 | 0.6967 | 0.6056 | 0.05409 |
| trim.step_max_mv | ss_hot | 10 of 10 | 0.548 | 0.6781 | 0.5978 | 0.04553 |
| trim.step_max_mv | ff_hot | 10 of 10 | 0.5544 | 0.6927 | 0.6066 | 0.04948 |
| trim.span_mv | tt | 10 of 10 | 13.94 | 16.71 | 15.5 | 0.7647 |
| trim.span_mv | ss_cold | 10 of 10 | 13.75 | 16.5 | 15.3 | 0.7633 |
| trim.span_mv | ss_hot | 10 of 10 | 14 | 16.85 | 15.6 | 0.7894 |
| trim.span_mv | ff_hot | 10 of 10 | 14.1 | 16.9 | 15.67 | 0.7719 |
