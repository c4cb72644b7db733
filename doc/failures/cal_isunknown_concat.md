# False unknown outputs in the sg_cal testbench

## Symptom

The first run of the Icarus testbench reported 25 failures, all of them "unknown output", although every output printed as 0 or 1 and every final code was right.

## Cause

Icarus 13 returns 1 from $isunknown applied to a concatenation of known signals (for example a 4-bit and a 1-bit vector). The check was written as $isunknown({trim, cal, ota_rst, cmp_clk, done}).

## Fix

The testbench tests the XOR reduction of the same concatenation against 1'bx, which is unknown exactly when some bit is X or Z. With that change the run gives 85 passed and 0 failed, and an unknown trim reset value applied to a scratch copy of sg_cal is caught.
