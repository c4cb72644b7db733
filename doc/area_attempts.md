# Core area attempts

The drawn core started at 242.2 x 194.5 um (47,110 um2) against the plan's budget of 25,000 um2. We made three changes of the floorplan, each on top of the one before, and kept all three. Device sizes, the schematic and the insides of the trim and common-mode parts were left as they were.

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

The best clean layout is attempt 3. LVS matches 315 devices and 23 ports in it, and `signoff run signoff/ota_core.toml --only drawn` also passes its extraction, with 3,761 fF of wiring capacitance.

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

## What stops the budget

The height of the core is now the trim part's own height of 144.4 um, and the width is that of the three parts side by side. What is drawn already adds up to about 31,500 um2 (trim 13,600, signal path 8,350, common-mode part 6,350, Ahuja array 3,200) before the 4,900 um2 of channel. No placement of these parts as drawn can reach 25,000 um2. Further progress needs the parts themselves to shrink, which none of these attempts did:

- a denser trim part, which is the tallest and widest part;
- the common-mode capacitors over that part's own devices, which needs its met3 columns moved off the plates;
- the side capacitors and the Ahuja array of the signal path over its device column, which has met3 columns over its whole height.

## Not checked here

- The open-loop spec rows, the stage benches and the fault check itself all run simulations, and none of them was run. The outputs carry about 11 fF more wiring capacitance and the summing nodes about 20 fF less than before.
- The unit tests in tests/ were not run, since none of them reads the layout.
- The clock stubs cross the twin tracks as before, but the twin tracks now also pass over the PMOS row of the common-mode part, whose gate tracks carry cm1b and cm2b on m2. Only the totals of the twin-net test were checked, not the coupling to each clock.
