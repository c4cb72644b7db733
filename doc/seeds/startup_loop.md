# Mismatch spread of startup, loop

Seeds 1 to 10 at each corner, on the schematics, from `signoff sim signoff/sample_gain.toml startup loop --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 2 --out build/seeds/startup_loop`.

| Figure | Corner | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|---|
| startup.vocm_error_mv | tt | 10 of 10 | 3.39 | 26.81 | 13.08 | 9.331 |
| startup.vocm_error_mv | ss_cold | 10 of 10 | 4.716 | 17.61 | 8.735 | 4.173 |
| startup.vocm_error_mv | ss_hot | 10 of 10 | 0.03663 | 23.03 | 9.026 | 8.835 |
| startup.vocm_error_mv | ff_hot | 10 of 10 | 10.68 | 34.76 | 21.14 | 9.55 |
| startup.settle_us | tt | 10 of 10 | 4.399 | 5.199 | 5.079 | 0.27 |
| startup.settle_us | ss_cold | 10 of 10 | 3.999 | 5.199 | 5.079 | 0.3795 |
| startup.settle_us | ss_hot | 10 of 10 | 3.599 | 5.199 | 4.519 | 0.7315 |
| startup.settle_us | ff_hot | 10 of 10 | 5.199 | 5.199 | 5.199 | 0 |
| startup.x1cm_error_mv | tt | 10 of 10 | -0.6673 | 16.6 | 7.67 | 5.331 |
| startup.x1cm_error_mv | ss_cold | 10 of 10 | -8.186 | 10.45 | 0.9597 | 5.723 |
| startup.x1cm_error_mv | ss_hot | 10 of 10 | -4.12 | 13.78 | 4.36 | 5.524 |
| startup.x1cm_error_mv | ff_hot | 10 of 10 | 7.702 | 24.62 | 15.65 | 5.246 |
| startup.x1cm_settle_us | tt | 10 of 10 | 2.199 | 5.199 | 4.359 | 1.362 |
| startup.x1cm_settle_us | ss_cold | 10 of 10 | 2.599 | 5.199 | 3.859 | 1.196 |
| startup.x1cm_settle_us | ss_hot | 10 of 10 | 2.199 | 5.199 | 3.659 | 1.363 |
| startup.x1cm_settle_us | ff_hot | 10 of 10 | 5.199 | 5.199 | 5.199 | 0 |
| loop.cm_pm_deg | tt | 10 of 10 | 49.61 | 52.72 | 51.4 | 0.9182 |
| loop.cm_pm_deg | ss_cold | 10 of 10 | 47.89 | 51.78 | 50.15 | 1.254 |
| loop.cm_pm_deg | ss_hot | 10 of 10 | 55.14 | 56.89 | 56.15 | 0.5291 |
| loop.cm_pm_deg | ff_hot | 10 of 10 | 51 | 53.24 | 52.25 | 0.6179 |
| loop.cm_out_pm_deg | tt | 10 of 10 | 49.61 | 52.72 | 51.4 | 0.9182 |
| loop.cm_out_pm_deg | ss_cold | 10 of 10 | 47.89 | 51.78 | 50.15 | 1.254 |
| loop.cm_out_pm_deg | ss_hot | 10 of 10 | 55.14 | 56.89 | 56.15 | 0.5291 |
| loop.cm_out_pm_deg | ff_hot | 10 of 10 | 51 | 53.24 | 52.25 | 0.6179 |
| loop.cm_first_pm_deg | tt | 10 of 10 | 66.85 | 67.63 | 67.3 | 0.2322 |
| loop.cm_first_pm_deg | ss_cold | 10 of 10 | 66.12 | 67.13 | 66.72 | 0.3401 |
| loop.cm_first_pm_deg | ss_hot | 10 of 10 | 68.18 | 68.67 | 68.45 | 0.1427 |
| loop.cm_first_pm_deg | ff_hot | 10 of 10 | 67.46 | 68.01 | 67.77 | 0.1474 |
