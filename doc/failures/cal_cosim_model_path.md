# d_cosim runs on when the compiled model is not found

## Symptom

The first smoke run of sg_cal through d_cosim printed FAIL with every timing measure out of interval. The log started with "Unable to open input file" for the .vvp, followed by the warnings "mismatched XSPICE/co-simulator input counts: 3/0" and "output counts: 10/0". ngspice did not stop, and it ran the whole transient with the logic outputs never driven.

## Cause

The deck named the model by a relative path written for a different run folder. ngspice resolves sim_args against the folder it runs in, and the netlist parser lowercases the line, so a path with capitals cannot work either. A plain ngspice run does not expand $ROOT, which only the sign-off tool substitutes.

## Fix

The smoke deck names the model build/sg_cal.vvp and is run from a folder that holds build/ (the repository root, or a scratch folder with a link named build). The PASS line depends on the measured done time, cycle count and code, so a missing model prints FAIL rather than passing silently. Benches run by the sign-off tool write the path as $ROOT/build/sg_cal.vvp.
