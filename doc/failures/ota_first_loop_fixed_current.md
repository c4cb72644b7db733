# First-stage error amplifier as the only source of cmn

With the error amplifier's side a mirrored straight into the cmn diode, the amplifier had to carry the whole sink reference, 4.5 uA against its 4.9 uA half tail. Balance then needs an input difference, and x1 sat 6 to 11 mV below vref1. The loop gain cannot remove this, because the error is set by the ratio of currents, 2 dI / gm of the pair.

A fixed current now carries the bulk: a pfet_01v8 copy of the folding source less an nfet_01v8 copy of half the tail. The amplifier's two sides are both turned into cmn (side a pushes, side b pulls through an NMOS mirror), so at balance it delivers nothing and only trims the difference. The fixed copies are 2 um long, which lets them match to about 1%, but they track the folding source less well when hot: x1 is then 14 mV low at ss_hot.
