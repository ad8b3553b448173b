# TDC: START/STOP gates compress the input near zero

START (up OR dn) and STOP (up AND dn) from kit OR2/AND2 cells gave about 30 ps of sign-dependent skew, because the two inputs of a kit gate sit at different places in its series stack. The gates are now transistor NOR/NAND gates with both stack orders in parallel, which removed the sign dependence.

A second effect remains. When up and dn rise within about 30 ps of each other, the later edge also speeds up the NOR that makes START, so the START/STOP interval changes by much less than the input. The zero codes are therefore wider than one step, and the START delay is set so that the count is zero on both sides of the sign flip rather than one. The bench prints the result as `skew_ps` and `lin_max_lsb`.
