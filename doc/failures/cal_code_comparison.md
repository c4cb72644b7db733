# Calibration code compared across two decks

To check the code that sg_cal reaches, the calibration bench first ran the bit-for-bit trim search in a second deck with the same seed and compared the codes. They differed by 4 and 17 codes, although each search converged cleanly. The two decks hold different devices around the stage (bridges, buffers), and the kit's mismatch draws its random numbers in netlist order, so the same seed gave two different dies. The bench now judges sg_cal by its result on the same die: after done it runs the stage in normal operation and reads the offset at the stage input, which must lie within one and a half trim steps of zero.
