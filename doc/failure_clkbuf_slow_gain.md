# Clock buffer loses the clock at the slow corner

The first input stage used 2 um NMOS and 4 um PMOS inverters. At the slow corner with a 0.4 V tank swing, each stage from the input pair onward passed a sine of about the same size as its input, the mid-chain levels drifted apart, and `clk_adc` never rose above 0.54 V. The `clkbuf` bench stopped with no rising edges, although the typical corner met every row with margin.

The input inverters were doubled to 4 um and 8 um. The slow corner then gives 51 to 52 % duty and 35 ps rise into 150 fF, and the input capacitance seen by each tank node rises from about 10 fF to 16 to 21 fF.
