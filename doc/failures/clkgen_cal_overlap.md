# p1e rose into p2 when cal arrived

The first phase logic made p1e as the OR of the sample phase and cal. With cal rising 2 ns after a rising clk edge, p1e turned on 1.05 ns after p2 turned off, which is less than the required 2 ns of non-overlap. A latch transparent only in the sample phase (dlxtp_1) fixed it first. The present design instead lets p1e rise only with the sample phase and holds it high through an O21A while cal or clk is high, so cal alone can never raise it and it does not dip when cal falls before the sample phase. The cal segment of the phase test checks both edges.
