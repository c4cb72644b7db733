# Trim step over the mismatch seeds: attempts

The trim rows ask for a largest step of at most 0.5 mV and a span of at least 15 mV each way. The DAC has 31.5 steps each way, so the mean step must be at least 0.476 mV, and the nominal design sits at 0.492 mV largest step and 15.4 mV span at tt. Both rows therefore hold on a die only while the DAC's overall scale stays within about -2.7 % and +1.5 % of nominal and its largest step error (DNL) is near zero. The scale comes from the input-pair replica, its mirror and the 82 reference units; the steps come from the 63 units.

Each attempt below changed the sizes in a scratch copy of the schematic netlist only (build/xschem/ota_core.spice after `make netlists`, never the product), and ran `signoff sim signoff/sample_gain.toml trim --corner tt --samples 10 --schematic -j 1` there, seeds 1 to 10.

| Attempt | Change | Largest step over the seeds | Span over the seeds | Area of the change |
|---|---|---|---|---|
| 0 (doc/seeds/trim.md) | as drawn: units and references W 0.5 um, L 8 um; replica pair W 10 um, L 1 um | 0.554 to 0.698 mV, sigma 0.053 | 13.94 to 16.71 mV, sigma 0.76 | |
| 1 | units and references W 1 um, L 16 um | 0.469 to 0.620 mV, sigma 0.045 | 13.45 to 16.63 mV, sigma 1.09 | unit array x4 |
| 2 | units and references W 1.25 um, L 20 um | 0.459 to 0.601 mV, sigma 0.042 | 13.45 to 16.64 mV, sigma 1.09 | unit array x6.25 |
| 3 | as 1, and the replica pair W 20 um, L 2 um | 0.497 to 0.599 mV, sigma 0.030 | 14.44 to 16.05 mV, sigma 0.55 | unit array x4, replica pair x4 |

Larger units barely narrow the spread of the largest step, and leave the span's spread where it was, so most of both comes from the overall scale, which follows the replica pair: quadrupling the pair's area halved the span's sigma. Every attempt still has seeds on both sides of the window. Keeping the scale within about 1 % at three sigma would need the replica sigma cut by roughly a factor of ten, about a hundred times its area, on top of units large enough to keep the binary carries within about 1 %. That is far outside the core's area budget, which is already exceeded. The calibrated offset row, which is what the trim serves, is met at every corner over the ten seeds with the drawn sizes. The reachable fix is a DAC whose scale is itself trimmed or whose nominal step sits well below 0.5 mV with a span above 15 mV, which needs more than the 63 steps of the plan's 6-bit trim code, so it is not taken here.
