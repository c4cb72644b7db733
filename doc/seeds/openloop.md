# Mismatch spread of openloop

Seeds 1 to 10 at each corner, with ota_core, bias, tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics, from `signoff sim signoff/sample_gain.toml openloop --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 2 --out build/seeds/openloop`.

| Figure | Corner | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|---|
| openloop.gain_db | tt | 10 of 10 | 82.95 | 90.43 | 87.31 | 2.291 |
| openloop.gain_db | ss_cold | 10 of 10 | 78.51 | 87.2 | 83.4 | 2.708 |
| openloop.gain_db | ss_hot | 10 of 10 | 69.47 | 77.97 | 73.97 | 2.567 |
| openloop.gain_db | ff_hot | 10 of 10 | 83.09 | 89.76 | 86.86 | 1.983 |
