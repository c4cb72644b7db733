# Function error read on the SAR load

The first function run at tt gave 1.36 % FS, with the error growing with the input. The bench read the voltage held on the SAR load after its switch opened, and the switch's charge injection, which depends on the signal, added about 27 mV at full scale. That charge belongs to the converter's own sampling, not to the stage. The bench now reads v(outp) - v(outn) 1 ns before the clock edge that ends the hold phase, with the SAR load still connected, and the figure fell to 0.04 % FS.
