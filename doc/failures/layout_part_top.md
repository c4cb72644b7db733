# Folding sources above the signal path's top edge

The signal path's top edge was a fixed 50.5 um, 0.5 um above its PMOS ring. When the folding sources became 19 um tall and 2 um long, the ring was raised to fit them, and their strip and gate tracks ended above the top edge, where the columns to the channel stop. LVS then found the sources' gates and fa strips on nets of their own (vbp lacked two gates). The top edge now follows the PMOS ring, 0.5 um above it.
