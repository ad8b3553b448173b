# Clock buffer duty spread with mismatch

Ten mismatch samples at the slow corner spread the `clk_adc` duty from 46.7 to 55.5 % (sigma 2.9 %), with the nominal run at 52 %. The self-biased input stage stayed within 0.5 % of 50 %. The spread came from the three-stage driver, whose second stage (fan-out of 4.5 into the 96 um output stage) never reached the rails at the slow corner, so small strength differences between its NMOS and PMOS moved the edges of the output stage by several picoseconds.

The driver now has four stages with fan-outs of 2 to 2.3. The same ten samples then give 47.8 to 51.4 % (sigma 1.4 %), and the rise time at the slow corner drops from 35 to 29 ps. Removing the weak cross-coupled pair at the input made the spread worse (sigma 3.5 %), so it stays. The duty row has no mismatch run of its own, so you should repeat this check with `--samples 10` after any change to the chain.
