# Drawn core

ota_core is drawn by `layout/ota_core.tcl`, which Magic runs from the project root (`make layout`). The script places the kit's own devices through the PDK's Magic device procedures and draws every wire itself. It reads the shared procedures of `layout/lib.tcl` and the three part drawings `layout/trim.tcl`, `layout/sig.tcl` and `layout/cm.tcl`, draws each part into a cell of its own (ota_trim, ota_sig, ota_cm), places the three side by side and joins them in a channel along the top. `layout/extract.tcl` then flattens the core and extracts every capacitance for the twin-net test. GDS, .mag and extraction output stay in build/layout and are never committed.

![ota_core layout](ota_core_layout.png)

The picture is written by `make layout-png` (scripts/layout_png.py with the kit's KLayout layer colours) from the GDS of `make layout`.

## Floorplan

| Part | Cell | Bounding box (um) | Contents |
|---|---|---|---|
| trim DAC | ota_trim | 94.1 x 144.4 | divider and C_tfilt at the bottom, the input-pair replica and its mirror, the unit array, the cascode row and the bit slices at the top |
| signal path | ota_sig | 140.8 x 131.5 | input pair, tail, folding sources and cascodes, sinks, second stage and reset switches in the centre column, x1 and output capacitors in a column on each side, and the Ahuja capacitors to the right, under the common-mode part |
| common-mode control | ota_cm | 69.0 x 91.2 | two C_vctl rows, the sense and switched capacitors, an NMOS row and a PMOS row with the error amplifier, the static loop, the replicas and the CMFB switches |

The bounding boxes are read from the GDS of `make layout` with KLayout. The signal path's box takes in the Ahuja array. The whole core is 238.2 x 152.0 um. signoff's area figure is 36,202 um2, still over the plan's 25,000 um2 budget, so the area stays on the pending list. The floorplan changes that brought it down from 47,110 um2, the later ones that were not kept, and what limits it now, are in the note on core area attempts. The folding sources are 2 um long and 19 um wide a finger, which makes the PMOS ring 28 um wide and 54 um tall, and the signal path, not the trim part, now sets the core's height.

The parts stand 2 um apart. The trim and common-mode parts reach the top edge, and the channel runs over their top rows, which hold no met4. The signal path carries met4 up to its top, so it stands under the channel. The common-mode part is drawn first. The signal path reads its box and hangs the Ahuja array one gap below it, and the top script draws the signal path again once the channel height, and so the lift of the common-mode part, is known.

- The signal path is mirrored about one vertical axis. The input pair is ABBA over BAAB with end dummies, the folding sources, both cascodes and the sinks are interdigitated with end dummies, and each half's driver and load sit beside its own capacitors.
- The 63 trim units, the 82 reference units and 62 dummy units form one array of 9 x 23 cells. Bit 0 is the centre cell, every bit is mirrored about the centre row and column, and the outer ring holds dummies.
- Every capacitor is an array of equal cap_mim_m3_1 units, with the top plate (the schematic's first terminal) on the high-impedance node. The Ahuja units are crossed in two rows, and their spacing, bars and stubs follow the unit size. sa and sb reach their bars from the sink row on m2 tracks under the side capacitors, and the upper outp and outn bars run on over the signal path, by equal lengths, to the output columns.
- NMOS sit in p+ rings on vss and PMOS in n-well rings on vdd. There is one ground.
- Every dummy has drain, gate and source on one net, so LVS drops it. Where a dummy shares a strip with a signal net its gate is tied to that strip with a short first-metal jog.

## Channel

Each part brings its external nets to its top edge as met3 stubs. A net with stubs on two or more parts gets one met4 track over the whole span of its stubs, and each stub reaches its own track only, so crossing another net's track makes no contact. Over the trim and common-mode parts the stubs are the parts' own met3 columns, which run up to the top edge through the tracks. vdd and vss have 3 um tracks across the whole core. Above them the tracks form bands with a 1 um vss shield between two bands that hold tracks:

- the summing nodes inp and inn, on equal spans, carried to the same edge;
- the twins outp, x1p, fa, fb, x1n and outn, one track each in that mirror order, so that each net's neighbours are the twins of its twin's neighbours;
- the other analog nets, packed so that nets whose spans do not overlap share a height;
- the CMFB clocks, the reset pair and the trim code.

A net with a stub on one part only needs no track. Its stub rises on met3 to the top edge and carries its port label there. In the present floorplan this holds for inp, inn, vbnc, the clocks, the reset pair and the trim code, so only the twin and analog bands hold tracks.

The bands came from the first extracted runs. A cm1b track beside inp put 5 fF on one summing node only, which moved the stage's offset by about 7 mV and failed the function and calibration rows. Ports with a track are labelled on it at the edge of the core, in the schematic's order. Every other track is labelled with its net too, so x1p, x1n and vctl, which the benches probe, carry their names in the top cell.

## Checks

| Check | Result | Run |
|---|---|---|
| Magic drc(full) and the kit's KLayout deck | 0 | `signoff run signoff/ota_core.toml --only drawn` |
| LVS | 316 devices and 23 ports match | same run |
| Wiring capacitance | 3,904 fF | same run |
| Twin nets, extracted capacitance | x1p 149.0 / x1n 149.6 fF (-0.4 %), sa 146.3 / sb 143.6 fF (+1.9 %), outp 316.5 / outn 318.6 fF (-0.7 %) | `make layout`, then `python3 layout/twin_nets.py build/layout/ota_core_pex.spice` (a test of `make test`, limit 2 %) |

## Kit procedures

A device is drawn by `sky130::<device>_draw` with `[dict merge [sky130::<device>_defaults] ...]`, since the draw procedure stops on a missing key. `guard 0` is passed because the default draws a ring round every device. The draw procedures paint at the edit cell's origin whatever the box, so each parameter set is drawn into its own cell and placed with `getcell cell child 0 0`. `place_device` in lib.tcl checks each placed box against the geometry that it computes.

Traps met while drawing:

- `sky130::guard_ring` leaves a `FIXED_BBOX` property on the edit cell, which must be removed or the cell keeps the ring's box.
- A via4 drawn over a capacitor's top-plate contact fails Magic DRC in the hierarchy, so top plates leave on met4 and take their via4 outside the capm. Any met3 of another net stays 1.34 um from a capm.
- Magic has its own commands named `port`, `wire`, `grid`, `path` and `route`, so no procedure may take those names.
- The part drawings leave globals behind, so the top script drops every global that a part created before the next part is drawn. A part drawn again has its cell deleted first.
- The kit has no draw procedure for a 1 um res_high_po. R_sinka, R_sinkb and R_cmd are drawn with the 0.69 um procedure given w 1.0, which Magic extracts as res_high_po with w 1.
- In one Magic session, running DRC on a flattened cell before `extract all` extracts the res_high_po segments as plain nodes, so extraction comes first.
