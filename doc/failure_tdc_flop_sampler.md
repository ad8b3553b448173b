# TDC: kit flip-flop as vernier sampler has a history-dependent threshold

With `sg13g2_dfrbp_1` as the stage sampler (clock from the STOP tap, data from the START tap), the same input of +40 ps gave a count of 3 after a conversion with many ones and a count of 1 after a conversion with few. The flop's threshold moved by 40 to 80 ps with its previous output, because the held slave state kicks back into the master when the clock edge arrives during the data edge. Its setup time also added about 100 ps of START/STOP skew.

The sampler is now a sense amplifier that precharges every internal node while the STOP tap is low, followed by a NAND hold latch. Sweep the ramp in both directions when you change the sampler: a one-way ramp hides hysteresis.
