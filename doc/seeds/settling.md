# Mismatch spread of settling

Seeds 1 to 10 at each corner, with ota_core, bias, tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics, from `signoff sim signoff/sample_gain.toml settling --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 4 --out build/seeds/settling`.

| Figure | Corner | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|---|
| settling.error_pct | tt | 10 of 10 | 0.005709 | 0.02384 | 0.01334 | 0.005346 |
| settling.error_pct | ss_cold | 10 of 10 | 0 | 0.008281 | 0.002704 | 0.002724 |
| settling.error_pct | ss_hot | 10 of 10 | 0.0135 | 0.0185 | 0.0155 | 0.001501 |
| settling.error_pct | ff_hot | 10 of 10 | 0.0138 | 0.03401 | 0.02215 | 0.005835 |
