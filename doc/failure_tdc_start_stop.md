# TDC: START/STOP gates compress the input near zero

START is up OR dn and STOP is up AND dn. A kit OR2 or AND2 places its two inputs at different places in a series stack, so up and dn would see different delays and the zero code would move with the sign. The gates are therefore transistor NOR/NAND gates with both stack orders in parallel, and the PFD outputs are buffered (`sg13g2_buf_4`) so that their edges are sharp. At typ the START and STOP delays then agree within 1 ps for either sign. An early run with kit gates showed zero-code edges 30 ps apart for the two signs, but its samplers had memory (see the sampler notes), so that figure is not a measure of the kit gates.

A second effect remains. When up and dn rise within about 30 ps of each other, the later edge also speeds up the NOR that makes START, so the START/STOP interval changes by much less than the input. The zero codes are therefore two to four steps wide (26 and 37 ps at typ, 25 and 51 ps at slow), and the START delay is set so that the count is zero on both sides of the sign flip rather than one. The bench prints this as `skew_ps` and `lin_max_lsb`.
