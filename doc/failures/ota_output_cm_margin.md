# Output common-mode loop near its phase-margin limit

With pfet_01v8_lvt loads the output common-mode loop became faster, and the charge step on vctl gave a 22 to 24% undershoot, which the second-order reading turns into 44 to 46 degrees at tt and ss_cold. Most of the tail is the slower first-stage loop pulling x1 back after the step. A cap_mim_m3_1 of 28 um x 28 um from vctl to vdd and an error-amplifier tail of 4.5 uA (half of the first choice) brought the output loop to 52 to 54 degrees at ss_cold and tt with the 2.0 pF Ahuja capacitors, and to 50.7 to 56.4 degrees over the four corners with the final 1.8 pF (the whole run in the README). A larger vctl capacitor was tried (45 um), but the switched capacitors then need more cycles, and the startup error at 5 us rose to 58 mV at ss_cold.
