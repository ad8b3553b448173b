# TDC: one driver a side in the steering cell stretched the input

In the first steering cell each delayed edge drove both steering gates from one net. At typ a prototype deck read START−STOP as −48.3 ps at +30.25 ps and −37.5 ps at −30.25 ps, about 1.4 times the input, and the later edge left its delay line up to 7 ps slower than the earlier one.

The later edge also drives the idle input of the other gate, and that gate has already switched by then: its NMOS sees its drain at ground, in the linear region, with more gate capacitance than the earlier edge sees on a gate whose output is still high. The later edge therefore always carries the larger load.

The fix gives each delay line two drivers, one into the START gate and one into the STOP gate, so that neither gate's state can load the edge that the other gate uses. With the grant buffered as well, the same deck read −28.0 and −26.1 ps at ±30.25 ps.
