# Loop bench read a crossed compensation as 285 degrees

With the Ahuja capacitors crossed to the other half, the loop bench printed pm_deg = 285 and voided its run, because no -180 degree crossing was found for the gain margin. The phase at crossover was +105 degrees, a lead past -360 degrees, which the bench added to 180 as it stood. The bench now folds a positive crossover phase down by 360 degrees, and gives f180 and gain180 defaults (listed in the bench's may_fail) when the band holds no -180 degree crossing. The same fault then reads -66 degrees at tt and fails the row as it must.
