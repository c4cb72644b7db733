# Supply ramp skipped by the transient operating point

A ramped source written with both a DC value and a PWL ramp starts the transient from its DC value, so the supply stepped from 1.8 V to 0 V at the first time point instead of rising from zero. ngspice says so in a note ("dc value used for op instead of transient time=0 value"). The benches now give the ramps no DC value and set the final values with alter after the transient, before the DC analyses.
