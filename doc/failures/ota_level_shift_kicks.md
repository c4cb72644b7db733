# First-stage level shift kicked x1 every half cycle

The first-stage common-mode loop was first built as planned: two 0.2 pF capacitors sensed x1p and x1n onto a floating node x1s, switched capacitors of 0.1 pF charged between a 1 V reference and vref1 shifted that node up by about 0.3 V, and an nfet_01v8_lvt pair compared it with the reference. In the startup bench at ff_hot the x1 common mode then swung by 27 mV within every clock period and the output common mode by 75 mV, and the output sat 22 mV high at the end of the hold phase. Each opening of the two transmission gates on x1s put about 15 mV onto it (their channel charge over 0.4 pF), and each connection of the switched capacitors shared the difference back. The loop is slower than a half period, so it never caught up.

The x1 level at every corner (0.70 to 0.82 V) leaves an nfet_01v8_lvt pair with a vbn tail 70 mV or more of headroom at ss_cold, so the level shift was dropped. The error amplifier now takes x1p and x1n on two devices of one side and vref1 on the two of the other side. The startup bench then reads 2.1 to 19.2 mV of output common-mode error over the four corners (the whole run in the README).
