# Mismatch spread of startup, loop

Seeds 1 to 10 at each corner, with ota_core, bias, tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics, from `signoff sim signoff/sample_gain.toml startup loop --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 7 --out build/seeds/startup_loop`.

| Figure | Corner | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|---|
| startup.vocm_error_mv | tt | 10 of 10 | 0.5513 | 14.71 | 4.826 | 4.245 |
| startup.vocm_error_mv | ss_cold | 10 of 10 | 0.4525 | 15.85 | 4.813 | 4.625 |
| startup.vocm_error_mv | ss_hot | 10 of 10 | 1.275 | 15.54 | 5.082 | 4.51 |
| startup.vocm_error_mv | ff_hot | 10 of 10 | 0.9328 | 16.29 | 5.744 | 4.884 |
| startup.settle_us | tt | 10 of 10 | 3.799 | 5.199 | 4.659 | 0.5892 |
| startup.settle_us | ss_cold | 10 of 10 | 4.599 | 5.199 | 4.859 | 0.2675 |
| startup.settle_us | ss_hot | 10 of 10 | 3.599 | 5.199 | 4.299 | 0.7789 |
| startup.settle_us | ff_hot | 10 of 10 | 2.799 | 5.199 | 3.999 | 1.087 |
| startup.x1cm_error_mv | tt | 10 of 10 | -10.63 | 10.96 | 0.06913 | 6.474 |
| startup.x1cm_error_mv | ss_cold | 10 of 10 | -15.57 | 6.568 | -4.327 | 6.639 |
| startup.x1cm_error_mv | ss_hot | 10 of 10 | -13.58 | 8.49 | -2.511 | 6.626 |
| startup.x1cm_error_mv | ff_hot | 10 of 10 | -6.983 | 14.45 | 3.427 | 6.482 |
| startup.x1cm_settle_us | tt | 10 of 10 | 2.599 | 5.199 | 3.739 | 1.262 |
| startup.x1cm_settle_us | ss_cold | 10 of 10 | 3.399 | 5.199 | 4.139 | 0.9143 |
| startup.x1cm_settle_us | ss_hot | 10 of 10 | 2.599 | 5.199 | 3.459 | 1.208 |
| startup.x1cm_settle_us | ff_hot | 10 of 10 | 1.999 | 5.199 | 4.039 | 1.511 |
| loop.cm_pm_deg | tt | 10 of 10 | 51.28 | 54.15 | 52.99 | 0.9836 |
| loop.cm_pm_deg | ss_cold | 10 of 10 | 49.56 | 52.4 | 51.12 | 1.066 |
| loop.cm_pm_deg | ss_hot | 10 of 10 | 53.92 | 56.48 | 55.44 | 0.9607 |
| loop.cm_pm_deg | ff_hot | 10 of 10 | 52.09 | 54.38 | 53.45 | 0.7667 |
| loop.cm_out_pm_deg | tt | 10 of 10 | 51.28 | 54.15 | 52.99 | 0.9836 |
| loop.cm_out_pm_deg | ss_cold | 10 of 10 | 49.56 | 52.4 | 51.12 | 1.066 |
| loop.cm_out_pm_deg | ss_hot | 10 of 10 | 53.92 | 56.48 | 55.44 | 0.9607 |
| loop.cm_out_pm_deg | ff_hot | 10 of 10 | 52.09 | 54.38 | 53.45 | 0.7667 |
| loop.cm_first_pm_deg | tt | 10 of 10 | 67.51 | 68.12 | 67.88 | 0.2171 |
| loop.cm_first_pm_deg | ss_cold | 10 of 10 | 67.11 | 67.78 | 67.5 | 0.2544 |
| loop.cm_first_pm_deg | ss_hot | 10 of 10 | 68.33 | 68.86 | 68.67 | 0.2095 |
| loop.cm_first_pm_deg | ff_hot | 10 of 10 | 67.83 | 68.26 | 68.1 | 0.162 |
