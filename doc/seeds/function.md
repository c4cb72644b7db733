# Mismatch spread of function

Seeds 1 to 10 at each corner, with ota_core, bias, tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics, from `signoff sim signoff/sample_gain.toml function --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 4 --out build/seeds/function`.

| Figure | Corner | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|---|
| function.error_pct_fs | tt | 10 of 10 | 0.04505 | 0.4335 | 0.1762 | 0.1324 |
| function.error_pct_fs | ss_cold | 10 of 10 | 0.08569 | 0.4592 | 0.2046 | 0.119 |
| function.error_pct_fs | ss_hot | 10 of 10 | 0.05084 | 0.435 | 0.1854 | 0.1398 |
| function.error_pct_fs | ff_hot | 10 of 10 | 0.05128 | 0.4568 | 0.1912 | 0.1379 |
| function.power_mw | tt | 10 of 10 | 1.597 | 1.782 | 1.704 | 0.06678 |
| function.power_mw | ss_cold | 10 of 10 | 1.362 | 1.545 | 1.461 | 0.06619 |
| function.power_mw | ss_hot | 10 of 10 | 1.518 | 1.671 | 1.606 | 0.05351 |
| function.power_mw | ff_hot | 10 of 10 | 1.846 | 2.026 | 1.954 | 0.06572 |
