# Second-stage current set wrong by the narrow replicas

The replicas were first scaled from the driver and load by width alone (driver 38 um to 0.95 um), and the driver carried 306 uA instead of 200 uA with the output common mode 83 mV low. The narrow replica devices do not follow the wide fingers. The replica widths were then set by simulation at tt (vref1 replica 1.45 um, vref2 replica 1.4 um). Replicas made of full-width fingers at a longer length would track over corners better.
