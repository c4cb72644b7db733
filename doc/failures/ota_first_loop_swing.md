# Swing of x1 read as common mode by the first-stage loop

After the fold nodes were fixed (doc/failures/ota_fold_node_slew.md), the settling step at ss_hot still rose through its final value near 80 ns and peaked 0.065 % above it near 110 ns (0.09 % at seed 5) before it came back over about 300 ns. The error at 90 ns then read 0.040 % nominal and fell on that overshoot, so it depended on where the crossing happened to be.

The slow part follows the common mode. In the same run the output common mode rose by 35 to 45 mV near 80 ns, x1's common mode dipped by 10 to 15 mV near 70 ns, and cmn rose by 30 mV near 30 ns. The error amplifier had its four devices (x1p and x1n on side a, two at vref1 on side b) on one tail. The devices run near weak inversion, so during the slew, with x1p - x1n near -0.2 V, side a's sum grew with the square of the swing, the loop read it as x1 too high and raised the sinks, and x1 fell. The drivers then let the outputs rise, and at the ends of the swing (outp near 1.4 V at 1.62 V supply) the two halves answer a common-mode change differently, so part of it reaches the differential output.

We tried these on the extracted netlist of the settling bench at ss_hot (nominal and seed 5):

| Change | error at 90 ns, nominal | seed 5 |
|---|---|---|
| none (sources 34 um, sinks on 2.0 kOhm) | 0.039 % | 0.031 % |
| vctl capacitor 1.6 pF instead of 3.2 pF | 0.037 % | 0.044 % |
| vctl capacitor 4.8 pF | 0.039 % | 0.022 % |
| output sense capacitors 0.4 pF instead of 0.2 pF | 0.036 % | 0.044 % |
| error amplifier tail doubled | 0.131 % | 0.198 % |
| error amplifier devices W = 1 um, L = 4 um | 0.0007 % | 0.0036 % |
| one tail for each pair (x1p against vref1, x1n against vref1) | 0.0072 % | 0.012 % |

The output loop's speed barely moves the bump, and a faster first-stage loop makes it worse. Longer devices linearize the amplifier, but they need about 50 mV more gate voltage, and the headroom test then read 19.5 mV at ss_cold and -48.7 mV at ss_hot on the tail. Two pairs on their own tails cancel the swing exactly when x1's common mode sits at vref1, because each pair's current split is an odd function of its input, and they keep the devices and the headroom. The core now has them (two tails of W = 2.25 um), and the step comes up to its final value from below.
