# TDC: kit flip-flop as vernier sampler has a history-dependent threshold

With `sg13g2_dfrbp_1` as the stage sampler (clock from the STOP tap, data from the START tap), the same input of +40 ps gave a count of 3 after a conversion with many ones and a count of 1 after a conversion with few. The threshold moved by tens of picoseconds with the previous output, most likely because the held state couples back into the master latch when the clock edge arrives during the data edge. The flop's setup time also shifted the zero code by about 100 ps.

The sampler is now a sense amplifier that precharges every internal node while the STOP tap is low, followed by a NAND hold latch. This removed most of the memory but not all of it (see the note on sampler memory). Sweep the ramp in both directions when you change the sampler, because a one-way ramp hides hysteresis.
