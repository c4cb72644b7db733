# Clock track beside a summing node

The first whole run on the extracted core failed function (0.74 % FS at tt against 0.25 %), calibration_result (6.6 mV against 0.9 mV) and the offset row, while the open-loop offset of the core was unchanged at -0.24 mV. The normal-mode offset had moved by about +7 mV, and calibration, which sees the open-loop offset, could not cancel it. In the top-level channel the inp track lay beside the cm1b track over about 100 um, which put 4.95 fF between a CMFB clock and one summing node only, and inn had no such neighbour. A 1.8 V clock edge on 5 fF against the summing node's few hundred femtofarads is a kick of several millivolts in every hold phase. The channel now has bands: inp and inn on equal spans next to the supplies, the twin nets in mirror order, the other analog nets, and the clocks and trim code last, with a vss shield between bands. The parts' top edges were also aligned, so no stub rises far beside another. Afterwards inp and inn see the same neighbours (15.0 fF between them, 13.7 fF to vss each, nothing from a clock above 0.4 fF), and function at tt is 0.050 % FS.
