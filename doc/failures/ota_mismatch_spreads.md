# Startup and trim step over the mismatch seeds

The rows judge startup and the trim step at the four corners without mismatch, and both are met there. Run over the ten seeds outside CI (make seeds-startup-loop, make seeds-trim), they are not.

- The output common-mode error 5 us after power-up reaches 34.8 mV at ff_hot and 26.8 mV at tt, above the 25 mV of the startup row, and the mean error at ff_hot is 21 mV. x1 sits 7.7 to 24.6 mV above vref1 at ff_hot. The first-stage loop carries the sinks' reference mostly through a fixed current copied from the folding source and the tail, and that copy does not track the need when hot. The error amplifier's transconductance (a 4.5 uA tail, kept low for the output loop's phase margin) then leaves the remainder at x1, and the passive output loop passes it to the output about 1.3 times larger. The fix is more gain in the first-stage loop without slowing the output loop's margin below its budget, which is not made yet.
- The largest trim step is 0.55 to 0.70 mV on every seed, against 0.49 mV without mismatch, and the span falls below 15 mV on two of the ten seeds at every corner (13.75 to 14.96 mV). The units and reference units are 4 um2 each, so their mismatch moves the steps by more than the 2.4% window. The calibrated offset, which includes this mismatch, stays within -0.98 to 0.45 mV at 3 sigma, so calibration is not harmed, but the step row would fail on a real die.
