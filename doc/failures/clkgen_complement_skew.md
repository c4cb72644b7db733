# Complement skew above 150 ps

With an inv_2 ahead of each complement's inv_8, the rstb edge lagged rst by 157 ps at tt, because the inv_2 charges the whole input of the inv_8 and the mux2i_1 driving both was weak. An inv_4 pre-driver and a mux2i_2 brought the largest skew at tt to 88 ps. The present drivers are sized per line with an inv_2 or inv_4 pre-driver, because an inv_1 left several complements more than 100 ps late at ss, -40 C. The largest skew is now 56 ps at tt and 112 ps at ss, -40 C.
