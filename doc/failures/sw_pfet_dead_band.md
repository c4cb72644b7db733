# Transmission gate dead band with pfet_01v8

A first sweep of an nfet_01v8_lvt and pfet_01v8 gate (W = 10 um each) at ss, -40 C and 1.62 V gave 41 kOhm at 0.96 V. With its body at vdd, the pfet_01v8 threshold is close to 1 V at that corner, so neither device conducts well just above mid-rail. Meeting 1.5 kOhm that way would need about 280 um per device. The gates now use pfet_01v8_lvt at L = 0.35 um, and both cells meet their limits with 12 to 20 um pfets (see the switch sizing note).
