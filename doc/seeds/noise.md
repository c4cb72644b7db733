# Mismatch spread of noise

Seeds 1 to 10 at each corner, with ota_core, bias, tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics, from `signoff sim signoff/sample_gain.toml noise --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 4 --out build/seeds/noise`.

| Figure | Corner | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|---|
| noise.total_uvrms | tt | 10 of 10 | 300.2 | 308.5 | 303.7 | 2.322 |
| noise.total_uvrms | ss_cold | 10 of 10 | 249.7 | 258.1 | 253.6 | 2.327 |
| noise.total_uvrms | ss_hot | 10 of 10 | 332.3 | 339.1 | 335.5 | 1.863 |
| noise.total_uvrms | ff_hot | 10 of 10 | 382.3 | 390.8 | 386 | 2.314 |
