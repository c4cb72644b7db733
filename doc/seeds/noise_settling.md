# Mismatch spread of noise and settling

Seeds 1 to 10, with ota_core, bias and tgate_fb extracted from their layouts (capacitance only) and the other cells from their schematics. The noise figures come from `signoff sim signoff/sample_gain.toml noise --corner ff_hot --samples 10 -j 3 --out build/seeds/noise_ff` and the same command at `--corner tt,ss_cold,ss_hot` (out build/seeds/noise_rest), and the settling figures from `signoff sim signoff/sample_gain.toml settling --corner ss_hot --samples 10 -j 4 --out build/seeds/settling_sh`, all on the design of the commit that adds this table. Each figure was copied from its sample's log (command.log for noise, run.log for settling). Settling was run over the seeds at ss_hot only, where the row is tightest.

| Seed | noise, tt | noise, ss_cold | noise, ss_hot | noise, ff_hot | settling, ss_hot |
|---|---|---|---|---|---|
| nominal | 302.21 | 253.04 | 333.37 | 383.29 | 0.0077 |
| 1 | 302.42 | 253.21 | 333.53 | 383.47 | 0.0083 |
| 2 | 301.82 | 252.73 | 332.93 | 382.96 | 0.0083 |
| 3 | 302.65 | 253.12 | 333.61 | 383.67 | 0.0086 |
| 4 | 302.15 | 253.02 | 333.56 | 383.01 | 0.0041 |
| 5 | 306.85 | 258.11 | 337.31 | 387.99 | 0.0128 |
| 6 | 302.61 | 253.73 | 333.83 | 383.61 | 0.0065 |
| 7 | 304.23 | 254.71 | 334.85 | 385.28 | 0.0084 |
| 8 | 302.69 | 253.66 | 333.69 | 383.78 | 0.0052 |
| 9 | 299.76 | 249.59 | 330.90 | 380.68 | 0.0076 |
| 10 | 300.87 | 251.36 | 332.14 | 381.76 | 0.0066 |

The noise estimate (uVrms) is at most 388.0 against 400, and the settling error (% at 90 ns) at most 0.013 against 0.05. Before the folding sources were widened and the first-stage error amplifier was split into two pairs, seeds 1, 5 and 7 missed both rows (405.8 uVrms and 0.113 % at worst), because the fold nodes emptied during the slew and the first-stage loop read the swing at x1 as common mode (doc/failures/ota_fold_node_slew.md, doc/failures/ota_first_loop_swing.md).
