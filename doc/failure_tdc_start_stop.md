# TDC: START/STOP gates compress the input near zero

START is up OR dn and STOP is up AND dn. A kit OR2 or AND2 places its two inputs at different places in a series stack, so up and dn would see different delays and the zero code would move with the sign. The gates are therefore transistor NOR/NAND gates with both stack orders in parallel, and the PFD outputs are buffered (`sg13g2_buf_4`) so that their edges are sharp. At typ the START and STOP delays then agree within 1 ps for either sign. An early run with kit gates showed zero-code edges 30 ps apart for the two signs, but its samplers had memory (see the sampler notes), so that figure is not a measure of the kit gates.

A second effect remained. When up and dn rise within a rise time of each other, the later edge still acts on both gates: it adds pull-down current to the NOR that makes START and, through the charged inner node of one stack, delays the NAND that makes STOP. Both widen the START/STOP interval, by 14.6 ps at zero input at typ (START 8.7 ps earlier, STOP 5.9 ps later) with `buf_4` drivers and a current-limiting foot in the NOR, and the zero codes were two to four steps wide (`skew_ps` -28.9 at typ).

The width of this window is set by the edge rate of up and dn, not by the gates. The PFD now drives up and dn with `sg13g2_buf_16`, the NOR has 2 um pull-downs without a foot and the NAND 2 um stacks, both with narrow pull-ups. The excess is then 9.5 ps at zero and 3 ps one step out. With the START delay of the old design shortened by about 18 ps, `skew_ps` was -3.1 ps at typ and +4.2 ps at fast, but the slow corner had no zero code at all (count 1 from -48 to +52 ps, two missing codes), because a stage near its threshold still reads 1 for longer when the ramp comes from 1 than from 0. A START delay 17 ps longer at slow (long channels in its first inverter) gives a zero code at slow but widens the typical corner to `skew_ps` -12.9 ps. The loop's hold error at typ rests on narrow zero codes, so the cell keeps the shorter delay and the two missing codes at slow stay open. Narrow zero codes at every corner need a sampler without that hysteresis. A mutual-exclusion element of kit NAND gates in place of the NOR is worse: its metastable delay is 116 ps at zero and 16 ps at 9 ps input.

An arbiter in each stage, whose threshold needs no START delay, was tried with START taken straight from the NOR through one inverter (see the note on missing codes with mismatch). It is not in the cell yet.
