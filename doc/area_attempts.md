# Core area attempts

The drawn core started at 242.2 x 194.5 um (47,110 um2) against the plan's budget of 25,000 um2. We first made three changes of the floorplan (attempts 1 to 3) and then three changes inside the parts (attempts 4 to 6), each on top of the one before. Device sizes and the schematic were left as they were in all six. Attempts 1 to 3 are kept. Attempts 4 to 6 reached 30,494 um2 but were not kept, because the extracted stage settled more slowly on them (see below). The core then grew again when the folding sources were made 2 um long and the PMOS cascodes 0.75 um (doc/failures/ota_source_length.md).

Every figure below comes from the same three commands, run from the project root after the change:

- `make layout`, which prints the core box in build/layout/magic.log;
- `signoff run signoff/ota_core.toml --only drc,lvs`, which prints `ota_core.area_um2`;
- `python3 layout/twin_nets.py build/layout/ota_core_pex.spice`, the twin-net test of `make test` (limit 2 %).

| Attempt | Core (um) | Area (um2) | DRC | LVS | x1p / x1n | sa / sb | outp / outn |
|---|---|---|---|---|---|---|---|
| before | 242.2 x 194.5 | 47,110 | pass | pass | -0.79 % | +1.27 % | -0.52 % |
| 1, lone stubs and 2 um gaps | 238.2 x 181.5 | 43,236 | pass | pass | -0.69 % | +1.26 % | -0.54 % |
| 2, Ahuja array under the common-mode part | 238.2 x 164.9 | 39,278 | pass | pass | -0.69 % | +1.41 % | -0.81 % |
| 3, channel over the trim and common-mode parts | 238.2 x 144.4 | 34,395 | pass | pass | -0.49 % | +1.84 % | -0.53 % |
| 3, rerun before attempt 4 | 238.2 x 144.4 | 34,395 | pass | pass | -0.42 % | +1.76 % | -0.71 % |
| 4, trim mirror and array lowered | 238.2 x 139.5 | 33,228 | pass | pass | -0.42 % | +1.76 % | -0.71 % |
| 5, x1 and output capacitors over the device column | 222.1 x 139.5 | 30,982 | pass | pass | -0.11 % | -0.73 % | -0.80 % |
| 6, trim channel tracks packed | 218.6 x 139.5 | 30,494 | pass | pass | -0.11 % | -0.76 % | -0.80 % |

| kept: attempt 3 with the 2 um sources and 0.75 um PMOS cascodes | 238.2 x 152.0 | 36,202 | pass | pass | -0.41 % | +1.86 % | -0.65 % |

The smallest clean layout was attempt 6, with 316 devices and 23 ports matched by LVS and 3,894 fF of wiring capacitance in `signoff run signoff/ota_core.toml --only drawn`.

## Why attempts 4 to 6 were not kept

The settling bench on the extracted core of the same circuit (the commit before attempt 4, with folding sources of 34 um at L = 1 um) read 0.0077 % at ss_hot and 0.0154 % at ff_hot on attempt 3 in its clean-clone CI run, and 0.0217 % and 0.0339 % on attempt 6 (`signoff sim signoff/sample_gain.toml settling noise --corner ss_hot,ff_hot`). With the 2 um sources the gap widened: 0.029 % at ss_hot and 0.043 % at ff_hot on attempt 6 against 0.017 % and 0.022 % on attempt 3, with the limit at 0.05 %. In the extracted netlists of the two layouts the capacitors over the device column and the tracks run out to their slots raise the coupling from fa to x1p from 6.7 to 12.8 fF, from fa to inp from 5.0 to 8.2 fF, from fa to vss from 7.6 to 21.1 fF and from x1p to outp from 13.2 to 19.5 fF, and the same on the other half. The step on attempt 6 came up through its final value near 70 ns and peaked about 0.04 % above it near 90 ns at ff_hot, where it came from below on attempt 3. Capacitors over the signal path would need the fold nodes and x1 routed clear of them, which was not tried.

## Attempt 1: lone stubs and narrower gaps

Fifteen nets have a stub on one part only (the trim code, the CMFB clocks, rst, rstb, vbnc, inp and inn). They no longer take a channel track. Each stub rises on met3 through the channel to the top edge and carries its port label there. Nets with stubs on two or more parts keep their tracks and their labels at the side edges. With no member left, the summing band and the digital band drop out, and with them two shields. The gap between parts went from 4 um to 2 um.

The channel fell from 33.5 um to 20.5 um and the core to 43,236 um2. inp and inn lost their long tracks, so each dropped from about 42 fF to 22 fF of wiring capacitance and they stay within 1.3 % of each other. The stubs of the clocks and the trim code still cross the analog tracks, as they did before on their way to the digital band.

It stopped there because the height was still set by the signal path (161 um) and the width by the three parts side by side.

## Attempt 2: Ahuja array under the common-mode part

The common-mode part is 91.4 um tall and left about 70 um of empty height below it. The eight Ahuja units of the signal path now hang in that space, still drawn by `layout/sig.tcl` with their internal bars unchanged. The top script draws the common-mode part first, the signal path reads its box to place the array, and the top script checks that the array stays inside that part's width and one gap below it.

- sa and sb leave the sink row on their own m2 tracks, pass under the side capacitors and turn on met3 onto the left ends of their bars.
- The upper row's outp bar runs on over the signal path to the outp column. The outn bar runs back by the same length, so both outputs carry the same extra m5 (about 11 fF each).
- The array no longer needs the middle gap for the sa and sb columns, so the four columns are at one pitch.

The signal path lost 42.5 um of height, so the trim part (144.4 um) set the height and the core came to 39,278 um2. This was the limit because the channel still stood above every part.

## Attempt 3: channel over the trim and common-mode parts

The top 20 um of the trim part (its PMOS rows) and of the common-mode part (its PMOS row and strip tracks) hold no met4. The channel now runs over them. Their tops reach the top edge of the core, and their own met3 columns carry the stubs down to the tracks. The signal path has capacitor plates and buses on met4 up to its top, so it stays under the channel. The Ahuja array must rise with the common-mode part. The top script therefore works out the channel first and draws the signal path a second time with the lift (`cm_lift`). The array's bars now sit above the sink tracks, so sa turns nearer the part than sb.

The core came to 238.2 x 144.4 um, 34,395 um2. The sa/sb margin shrank to +1.84 % against the 2 % limit. Of the 2.6 fF difference in the extracted netlist, 1.2 fF is coupling to vss, and the rest is shared about equally by the outputs, the x1 nodes and da/db.

The fault patch of the crossed Ahuja connection was made again for the new routing. Each sink track now drops to the other half's bar. The patched copy builds and passes DRC and LVS against the patched schematic, so the fault is still left to the spec check. All four fault patches apply with `patch --dry-run`.

## Attempt 4: trim mirror and array lowered

The four divider taps (tdrive, vcm, tgate, tref) rose to m2 lines above the divider and under the mirror rows. They now drop to lines under the divider's top contacts and run right over the resistor bodies and under C_tfilt, which is allowed because the lines are on m2. The leftmost tap takes the lowest line, so that no riser crosses a line. The mirror rows, the tap row between them and the unit array, with everything above it, moved down by 5 um. The lower mirror row now stands 0.3 um above the divider's cell.

The trim part fell from 144.4 um to 139.4 um and the core to 238.2 x 139.5 um, 33,228 um2. Only the trim part changed, so the twin-net figures are exactly those of attempt 3. It stopped there because the signal path with the Ahuja array under the common-mode part is 119.0 um deep below the channel, which is now the trim part's depth too.

## Attempt 5: x1 and output capacitors over the device column

The 18 units of C_x1 and C_out stood in one column on each side of the signal path. They now form two mirrored columns of nine over the device column, with the bottom-plate contacts meeting in the middle on an m4 bridge. The device rows have only m1 and m2 there, so the m3 that ran through the device column was moved out:

- the 14 pin columns, the x1 and output columns and the tail and sa/sb joins stand in nine slots of 1 um pitch on each side, twins at mirrored slots (inp and inn innermost, then fa/fb, x1p/x1n, outp/outn);
- the vss columns lie against the bottom plates and carry the vss sheet, and every signal slot is at least 0.4 um from that sheet, because it is wider than 3 um;
- each row track that has no column of its net over it runs out on m2 to its net's slot, so x1p and x1n each have one column that serves the rows and the capacitor stubs;
- the tail tracks of the pair and the tail device run out on m2 to a tail column on the left, which shares its slot with the sb join, since the two span different heights;
- the sa join stands on the right and the sb join on the left, so the sb sink track now starts at its own column and runs across the part to its drop.

The signal path's own column went from 70.5 um to 54.4 um wide and the core to 222.1 x 139.5 um, 30,982 um2. The first build failed DRC on the m3 spacing next to the vss sheet and on the m4 spacing between the two contact strips. Both were fixed before the figures above were taken. The longer sb track turned the sa/sb difference from +1.76 % to -0.73 %. The x1 nodes carry about 11 fF more wiring capacitance each (157.5 fF against 145.6 fF), because their row tracks now run out to the slots, and the outputs about 3 fF less. Both fault patches that touch `layout/sig.tcl` were made again for the new lines, with the same deliberate changes. The patched copies build and pass DRC and LVS against their patched schematics.

## Attempt 6: trim channel tracks packed

The trim part's own m3 channel tracks stood beside the unit array from 85.6 um to 93.0 um. They moved 5 um left, against the array's last column of tracks, and the p+ ring of the lower trim part moved in from 93.5 um to 89.5 um. The trim part is now 90.6 um wide, set by the n-well ring of its PMOS rows, and the core is 218.6 x 139.5 um, 30,494 um2. The twin-net figures moved by no more than 0.03 %. It stopped there because the PMOS source rows (twenty fingers of 4 um) and the unit array (nine units of 8 um length) set the width of the trim part.

## What stops the budget

The kept core is 238.2 x 152.0 um, 36,202 um2. Its height is now the signal path's, whose PMOS ring holds the 19 um tall folding sources. On attempt 6 the core was 218.6 x 139.5 um, 30,494 um2, still 5,500 um2 over the budget. The height is set twice over, by the trim part (139.4 um) and by the signal path with the Ahuja array hung under the common-mode part (119.0 um below the channel), so neither alone can lower it. The width is that of the three parts side by side (90.6, 54.4 and 69.0 um with two gaps of 2 um).

We estimated the other changes inside the parts before choosing these three:

- The common-mode capacitors (C_vctl and the second row) over that part's own devices would shorten the part by about 40 um, but it is neither the tallest part nor narrower than the Ahuja array under it, so the core would not shrink unless something else moves into the freed height. Its m3 columns, which run down to the capacitor channel, would also need to leave the plates.
- C_tfilt already lies over the divider, so moving it over the unit array frees no area while the divider keeps its 31 um bodies. The unit array has seven m3 tracks per column over its whole height as well.
- The trim part's width is set by the PMOS source rows and the unit array, and its height by the divider, the array and the PMOS rows. A narrower trim part needs the array or these rows folded.

The budget therefore needs several of these together, for example the common-mode capacitors over their devices with the Ahuja array lifted, which only pays once the trim part is also shorter than the signal path, and a folded trim array.

## Not checked here

- Attempts 1 to 3 were simulated afterwards in the project's CI runs, and attempts 4 to 6 only in the settling and noise benches named above. During the attempts themselves no simulation was run. In attempts 1 to 3 the outputs gained about 11 fF of wiring capacitance and the summing nodes lost about 20 fF. In attempts 4 to 6 the x1 nodes gained about 11 fF each, the outputs lost about 3 fF, and the tail node gained a column and longer tracks.
- The unit tests in tests/ were not run, since none of them reads the layout.
- In attempts 4 to 6 only DRC, LVS, the extraction of `--only drawn` and the twin-net test were run, and the four fault patches were checked with `patch -p1 --dry-run`.
- The clock stubs cross the twin tracks as before, but the twin tracks now also pass over the PMOS row of the common-mode part, whose gate tracks carry cm1b and cm2b on m2. Only the totals of the twin-net test were checked, not the coupling to each clock.
