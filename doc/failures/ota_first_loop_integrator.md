# Integrating path on the first-stage loop, tried and not kept

x1 sits several mV from vref1 over the seeds (sigma about 7 mV on the schematics, up to 16.5 mV at ff_hot on the drawn core), because the first-stage loop is proportional: the error amplifier's two sides are mirrored into the cmn diode, so it delivers the difference between the fixed current and what the sinks need only by leaving x1 off by that difference over its transconductance (0.24 uA at tt and 0.59 uA at ff_hot at the nominal operating point of a scratch deck, about 4 and 12 mV).

A slow integrating path was tried on a copy of the schematic netlist: a second copy of each side into a node ci (side a through an NMOS mirror pulling, side b pushing) with a 10 um by 10 um pfet_01v8 gate as its capacitor, and ci on the gate of a pfet_01v8_lvt (W = 1 um, L = 4 um, about 8 uS) that adds up to 4 uA to cmn, with the fixed copy of the folding source cut from W = 6.7 um to 5.4 um. At the operating point the amplifier's net current fell to -0.08, -0.13 and -0.01 uA (tt, ff_hot, ss_cold), so x1's static error went to about 2 mV. The loop bench at tt then gave cm_first_pm_deg 46.2 against 64.9 without it, and the output loop's step read as undamped (0.19 deg), because the integrator's slow tail moves x1 and with it the outputs through the whole 400 ns window that the bench reads. The integrator's zero (about 1.5 MHz) sits too near the loop's crossover, and a slower one would leave a tail that the startup row and the step readings see.

It was not kept: since the replica of the second stage follows x1 (see the note on the output common mode following x1), x1's error no longer reaches the outputs, and the startup row is met over the seeds without it. x1's spread stays above the plan's budget for it, which doc/seeds/startup_loop.md records.
