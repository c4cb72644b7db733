# x1 columns pushed out of the common-mode part

When the switched capacitors grew from 6.9 um to 8.45 um squares, the second capacitor row of ota_cm grew wider and its outp column moved next to the error pair. The script searches outward from the pair for a pair of x1p and x1n columns mirrored about it, and with no room left it put x1p at x = -3.7 um, outside the part's ring, where DRC found metal3 spacing errors. Narrowing the gaps of the row to 1 um gave MiM-to-metal3 spacing errors (capm.11), and 1.5 um put x1p at -5 um onto the vdd column, which LVS reported as x1p and x1n shorted to vdd.

Fix: the switched capacitors moved to the ends of the row, the error pair moved right of its tail so that the mirrored columns clear the capacitor columns, and the search now stops with an error once x1p would reach the vdd column. A column placed next to a device pin of its own net left a notch between their second-metal pads (met2.2), so the column search also steps past those.
