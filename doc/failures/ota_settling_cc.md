# Settling missed at ss_hot after the common-mode rework

With the reworked common-mode loops and the 2.0 pF Ahuja capacitors, the error 90 ns into the hold phase was 0.078% at ss_hot against the 0.05% limit, although the first cut had 0.020% there with the same capacitors and nearly the same crossover (16.6 MHz against 16.3 MHz). The step now rises faster at first and decays with a time constant near 11 ns instead of 9 ns, with a small overshoot, so 90 ns falls on the tail of the overshoot. Wider loads and a more linear first-stage error amplifier moved it by less than 0.01%, and 2.2 pF made it 0.4%. 1.8 pF (30 um square) gave 0.0016%, 0.0071%, 0.021% and 0.0041% at tt, ss_cold, ss_hot and ff_hot, with the noise estimate at ff_hot rising from 376 to 381 uVrms. Because the figure sits on a tail, it is sensitive to Cc and should be watched when the core is extracted.
