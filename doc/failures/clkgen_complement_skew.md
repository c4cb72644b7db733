# Complement skew above 150 ps

With an inv_2 ahead of each complement's inv_8, the rstb edge lagged rst by 157 ps at tt, because the inv_2 charges the whole input of the inv_8 and the mux2i_1 driving both was weak. The complement pre-driver is now an inv_4 and the reset mux a mux2i_2, which brings the largest skew at tt to 88 ps.
