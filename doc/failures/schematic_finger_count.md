# Schematic fingers other than the drawn ones

The drawn core's first-stage common mode sat 12 to 17 mV below vref1 at every corner, where the schematic's sat within a few mV above it. The folding sources were W = 26.3 um in eight fingers on the schematic and in four fingers of 6.58 um in the drawing, the NMOS cascodes two fingers of 32 um against eight of 8 um, and the static loop's pair one finger of 8 um against two of 4 um. LVS compares total widths, so it passed, but the kit's models give a 6.58 um finger another current per micron than a 3.29 um one: the sources carried 90.8 uA instead of about 97 uA at tt, and the fixed copy into cmn no longer matched what the sinks needed, so the error amplifier held x1 low by its offset current over its transconductance.

Fix: the schematic now gives the drawn finger counts, and the fixed copy of the folding source was resized from W = 6.7 um to 6.25 um, which leaves the error amplifier's net current at +0.05, +0.20, -0.24 and -0.18 uA at tt, ff_hot, ss_cold and ss_hot (the headroom bench's mid-swing operating point, read with `show`). A script that compares each device's finger width between the schematic and the extracted netlist would have found it at once.
