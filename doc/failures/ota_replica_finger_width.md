# Half-circuit replica off by 30 mV

The first replica of the second stage was scaled by 1/19 in width (a 4.5 um load over a 2 um driver). It left the output common mode 20 to 37 mV low at every corner, although x1 was within 6 mV of vref1. The replica's single narrow fingers sat in other model bins and had other narrow-width thresholds than the 10.75 um and 4.75 um fingers of the load and driver. The replica is now one finger of each (the driver got eight fingers of 4.75 um for this), a ratio of 1/8, and the output error at the operating point of a scratch deck with the loops held is within 15 mV at every corner.
