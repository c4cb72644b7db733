# Output common mode following the first stage's error

The ten-seed startup run on the schematics left the output common mode up to 30.8 mV from vcm at ff_hot (sigma 10 mV), and the drawn core's nominal run 19.4 mV at ss_hot, against the 25 mV of the startup row. The output loop is passive: the output settles where vctl equals what the loads need, offset by vref2 less that need. vref2 came from a replica whose driver gate sat at vref1, while the real drivers' gates sit at x1. The first-stage loop leaves x1 several mV from vref1 (its fixed current and its error amplifier's offset, sigma about 7 mV over the seeds), so the drivers carried another current than the replica, and the loads needed another vctl. The output error followed x1's error about one to one.

Fix: the replica driver is two fingers, one with its gate on x1p and one on x1n, so it carries the drivers' current at the level x1 really has. The load copy is two fingers too, a ratio of 1/4. The first cut of the fix kept the 1/8 ratio with two half-width driver fingers, and left -18.8 mV at ss_hot: narrow fingers do not follow the wide ones (as in the note on the replica finger width). With full-width fingers the schematic seeds at ff_hot, ss_hot and ss_cold stayed within 13.2 mV (`signoff sim signoff/sample_gain.toml startup --schematic --corner CORNER --samples 10`). x1's own error is not changed by this.
