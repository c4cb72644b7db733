# Trim offsets from a DC fixture

Tying each output back to the opposite input through 1 kOhm gave operating points on a wrong branch for codes 12 to 53, with offsets above 100 mV. With the output CM held only by a forced control voltage the inputs also followed the output common mode.

The next version found each code's offset from an open-loop DC sweep of the input in a window next to the previous code's offset. At the sign-off options every sweep point fell back to gmin stepping, and the testbench did not finish in 5 minutes.

The trim testbench now runs one transient. The OTA is a follower with the outputs returned to the opposite inputs through 20 kOhm in parallel with 0.6 pF, and 0.6 pF from each input to VCM, so the differential output equals the offset at the OTA input. The code counts up one step every 150 ns, and the output is read 1 ns before each change. Reading 50 ns earlier moves no offset by more than 0.1 uV. The output CM loop is closed at DC by the hold fixture, whose shift is set to vcm minus vref2 from an operating point. Node sets on the outputs, inputs, x1 and vctl keep that operating point out of the transient fallback.
