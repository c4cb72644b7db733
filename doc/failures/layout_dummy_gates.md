# Dummies left in by LVS

The three parts of the drawn core matched their schematics in netgen only after the dummy transistors were filtered out, and the first LVS of the whole core failed with 12 extra device groups (nfet_01v8 4, nfet_01v8_lvt 5, pfet_01v8 1, pfet_01v8_lvt 2). signoff's comparison drops a dummy only when its drain, gate and source are all one net. Our end dummies had drain and source shorted to the neighbouring strip but their gates on vss, vdd or a bias net (vbp, vbpc, vbnc). Every dummy's gate is now tied to its own strip with a short first-metal jog, or to the rail where both strips were free, and the core matches (308 devices, 23 ports). The sink rows were turned round at their ends so that their dummies sit on da and db rather than on sa and sb, which took about 117 fF of gate capacitance off sa and sb.
