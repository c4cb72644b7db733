# p1e rose into p2 when cal arrived

The first phase logic made p1e as the OR of the sample phase and cal. With cal rising 2 ns after a rising clk edge, p1e turned on 1.05 ns after p2 turned off, which is less than the required 2 ns of non-overlap. cal now reaches p1e through a latch that is transparent only in the sample phase, so p1e can only rise through the delayed latch path. The cal segment of the phase test checks this edge.
