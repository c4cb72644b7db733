# Loop and noise benches found a second operating point

At ss_cold the loop and noise benches converged to a point with the OTA inputs near 0.38 V, the input pair off, x1 near 1.39 V and the outputs at 0.35 V. The 1 GOhm resistors that gave the summing nodes their DC level ran from the outputs, so they also fed the output common mode back to the OTA inputs, a positive loop that the real hold phase does not have. The summing nodes now take their level from a hold of vcm plus half the differential output on their own side (summing_hold in benches/fixture.sp), and both benches find the intended point at ss_cold.
