# Hold-phase noise on a false operating point

The first hold-phase .noise runs gave 1.4 mV and then 0.5 mV, on operating points with the outputs at the rails or the summing nodes at 0 V. Three things were wrong. The bench's references ramp with vdd, so at DC they sit at 0 V. The output CMFB control node was held at a fixed value, which leaves the output common mode without a loop at DC. The 1 Tohm fixtures across the feedback capacitors were no stronger than the leakage. The deck now uses static references, a 1 Gohm fixture, and a noiseless fixture that closes the common-mode loop at DC as the switched capacitors do in steady state. The script refuses an operating point with more than 50 mV of output offset or summing nodes more than 0.2 V from vcm.
