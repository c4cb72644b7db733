# Mismatch spread of noise and settling at their tightest corners

Seeds 1 to 10, with ota_core, bias and tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics, from `signoff sim signoff/sample_gain.toml noise --corner ff_hot --samples 10 -j 1 --out build/seeds/noise_ff` and `signoff sim signoff/sample_gain.toml settling --corner ss_hot --samples 10 -j 1 --out build/seeds/settling_sh`, at commit 1e8bd19, the commit of the CI run that the README's table comes from. The figures were read from each sample's logs; this file is written by hand, not by a script. The other corners were not run over the seeds for these two benches.

| Seed | noise.total_uvrms at ff_hot (at most 400) | settling.error_pct at ss_hot (at most 0.05) |
|---|---|---|
| nominal | 397.95 | 0.0430 |
| 1 | 404.95 | 0.0757 |
| 2 | 397.23 | 0.0384 |
| 3 | 399.17 | 0.0458 |
| 4 | 393.64 | 0.0203 |
| 5 | 405.81 | 0.1132 |
| 6 | 397.90 | 0.0375 |
| 7 | 405.16 | 0.0695 |
| 8 | 395.68 | 0.0382 |
| 9 | 398.59 | 0.0348 |
| 10 | 392.91 | 0.0256 |

Seeds 1, 5 and 7 miss both rows. Their offsets before trim (-4.9, -0.2 and +1.3 mV at ss_hot in the CI run's trim search) do not set them apart, so the cause is another part of those dies, not yet found. Both misses stand in signoff/pending.
