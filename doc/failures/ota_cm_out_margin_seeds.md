# Output loop margin under 45 degrees over the seeds

With the core drawn and extracted, the output common-mode loop's margin read from the vctl step was 47.0, 45.7, 52.0 and 48.0 deg at tt, ss_cold, ss_hot and ff_hot, and over the ten seeds it fell to 42.7 deg at ss_cold and 44.5 deg at tt (`make seeds-startup-loop`), against the 45 deg of the cm_phase_margin row. The schematic gave about 4 deg more at ss_cold; the drawn wiring adds capacitance at the outputs and at vctl.

A larger capacitor from vctl to vdd slows the loop and raises its margin, but it also makes each cycle's switched-capacitor correction a smaller part of vctl's charge. On the schematic at ss_cold, 1.5 times C_vctl raised the margin from 49.7 to 55.2 deg and left 35 mV of output error 5 us after power-up, and twice C_vctl 59.3 deg and 153 mV. Raising the switched capacitors with it keeps the correction per cycle: 1.5 times C_vctl with 0.15 pF switched capacitors gave 52.1 deg and 2.1 mV (`signoff sim signoff/sample_gain.toml loop startup --schematic --corner ss_cold`).

Fix: C_vctl is eight 13.93 um units (3.2 pF, twice the former four) and the switched capacitors are 8.45 um squares (0.15 pF). On the extracted core the margin is then 53.0, 51.2, 55.5 and 53.5 deg at the four corners, and the start-up error 1.9 to 4.1 mV (`signoff sim signoff/sample_gain.toml loop startup --corner tt,ss_cold,ss_hot,ff_hot`). The switches were not widened: 0.15 pF at the high capacitance corner (170 fF) with their 25.1 kOhm at ss_cold is 4.3 ns, under the 5 ns of their own test. 0.2 pF would have passed 5 ns.
