# Mismatch spread of startup, loop

Seeds 1 to 10 at each corner, with ota_core, bias, tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics, from `signoff sim signoff/sample_gain.toml startup loop --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 2 --out build/seeds/startup_loop`.

| Figure | Corner | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|---|
| startup.vocm_error_mv | tt | 10 of 10 | 3.174 | 14.86 | 7.025 | 3.578 |
| startup.vocm_error_mv | ss_cold | 10 of 10 | 2.9 | 12.63 | 6.007 | 3.377 |
| startup.vocm_error_mv | ss_hot | 10 of 10 | 2.018 | 14.79 | 7.117 | 3.572 |
| startup.vocm_error_mv | ff_hot | 10 of 10 | 1.25 | 16.86 | 8.133 | 4.189 |
| startup.settle_us | tt | 10 of 10 | 3.799 | 5.199 | 4.999 | 0.4422 |
| startup.settle_us | ss_cold | 10 of 10 | 3.999 | 5.199 | 4.819 | 0.3706 |
| startup.settle_us | ss_hot | 10 of 10 | 3.599 | 5.199 | 5.039 | 0.506 |
| startup.settle_us | ff_hot | 10 of 10 | 2.799 | 5.199 | 4.959 | 0.7589 |
| startup.x1cm_error_mv | tt | 10 of 10 | -11.76 | 5.191 | -4.554 | 5.9 |
| startup.x1cm_error_mv | ss_cold | 10 of 10 | -15.56 | 2.158 | -8.073 | 6.102 |
| startup.x1cm_error_mv | ss_hot | 10 of 10 | -4.848 | 12.91 | 2.516 | 6.098 |
| startup.x1cm_error_mv | ff_hot | 10 of 10 | -6.976 | 9.967 | 0.341 | 5.915 |
| startup.x1cm_settle_us | tt | 10 of 10 | 2.399 | 5.199 | 4.099 | 1.421 |
| startup.x1cm_settle_us | ss_cold | 10 of 10 | 2.799 | 5.199 | 4.319 | 1.14 |
| startup.x1cm_settle_us | ss_hot | 10 of 10 | 2.599 | 5.199 | 3.699 | 1.304 |
| startup.x1cm_settle_us | ff_hot | 10 of 10 | 1.599 | 5.199 | 3.579 | 1.724 |
| loop.pm_deg | tt | 10 of 10 | 78.58 | 80.9 | 79.78 | 0.7087 |
| loop.pm_deg | ss_cold | 10 of 10 | 77.72 | 80.78 | 79.14 | 0.941 |
| loop.pm_deg | ss_hot | 10 of 10 | 80.36 | 82.03 | 81.19 | 0.512 |
| loop.pm_deg | ff_hot | 10 of 10 | 78.26 | 80.11 | 79.2 | 0.5743 |
| loop.cm_pm_deg | tt | 10 of 10 | 62.44 | 65.25 | 63.53 | 0.8317 |
| loop.cm_pm_deg | ss_cold | 10 of 10 | 61.58 | 64.64 | 62.78 | 0.9021 |
| loop.cm_pm_deg | ss_hot | 10 of 10 | 65.58 | 67.79 | 66.5 | 0.6103 |
| loop.cm_pm_deg | ff_hot | 10 of 10 | 61.95 | 64.25 | 62.83 | 0.6698 |
| loop.cm_out_pm_deg | tt | 10 of 10 | 62.44 | 65.25 | 63.53 | 0.8317 |
| loop.cm_out_pm_deg | ss_cold | 10 of 10 | 61.58 | 64.64 | 62.78 | 0.9021 |
| loop.cm_out_pm_deg | ss_hot | 10 of 10 | 65.58 | 67.79 | 66.5 | 0.6103 |
| loop.cm_out_pm_deg | ff_hot | 10 of 10 | 61.95 | 64.25 | 62.83 | 0.6698 |
| loop.cm_first_pm_deg | tt | 10 of 10 | 69.78 | 70.52 | 70.12 | 0.2461 |
| loop.cm_first_pm_deg | ss_cold | 10 of 10 | 70.04 | 70.87 | 70.39 | 0.2848 |
| loop.cm_first_pm_deg | ss_hot | 10 of 10 | 71.01 | 71.73 | 71.31 | 0.2225 |
| loop.cm_first_pm_deg | ff_hot | 10 of 10 | 69.54 | 70.14 | 69.83 | 0.1956 |
