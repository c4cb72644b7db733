# Two via3 on one output column

When the first-stage error amplifier was split into two pairs, the common-mode part gained a strip track and grew by one track pitch. The Ahuja array hangs below that part, so its bars moved, and on the outn column the stacked via (m3 to m5) that takes the upper bar down sat 0.35 um above an outn m4 bus that the column routing also joined with a via3. The two via3 were 0.15 um apart, and both the KLayout deck (via3.2) and Magic flagged them.

The column routing of the signal path now keeps a list of the stacked vias it draws and skips a via3 where a bus of the same net meets one of them within 0.5 um on the same column, because the bus and the via's landing overlap and are joined there already. A first try that merged close via3 of buses only left the error, since one of the two came from the stacked via.
