# TDC: floating hold nodes stop the solver

Since the converter's samplers hold their decisions in the sense amplifiers themselves (`failure_tdc_deck_cost.md`, last section), part of each amplifier floats between the end of the STOP pulse and the precharge after the capture edge. On the side that went low, the output, its internal node and the tail node are tied together through conducting devices, but the tail device is off and the precharge devices are off. The cluster keeps its charge, at about 0 V, for about 3 ns. Nothing in the circuit is wrong with that, since dynamic nodes hold for far longer than this without trouble. It leaves the simulator's matrix without a conductance from those nodes to ground, though.

Two runs of the first revision with this sampler failed:

- `spur` at typ (`signoff sim ... spur --corner typ`): "Timestep too small" at 28.38 ns, 3.4 ns after a reference edge, while the DCO rang on the supply network's package inductance. The other two corners ran.
- `tdc`, mismatch sample 8 at slow: the operating point failed. Dynamic gmin stepping, true gmin stepping and source stepping all failed, with "singular matrix" at a PSP noise node. The operating point of the earlier converter had also needed source stepping in samples 1 and 7 of the last CI run.

Fix: `rshunt=1e12` puts a 1 TΩ resistor from each node to ground. It leaks 1 pA at 1 V, far less than the devices' own leakage, and gives the solver its path to ground. The same `spur` deck, run by hand with only that option added, ran to its end in 283 CPU-seconds. Sample 8's `tdc` scout deck converged with it after dynamic gmin stepping. On that deck `gmin=1e-10`, `gminsteps=50 srcsteps=50` and `itl1=1000` each still failed the operating point; only `rshunt` converged.

The option is not free. On the typical scout deck (3 conversions, the same time points and iterations either way) it raised the CPU time from 23.4 to 25.5 seconds, all of it in loading the matrix, and a whole conversion chunk cost about a fifth more (829 against 699 CPU-seconds at typ, on a quieter machine). So:

- the `spur` deck sets it always, because it rings on the package inductance and it is one deck a corner;
- the `tdc` bench runs each deck without it, and when ngspice fails a deck, solves that deck again with it and keeps it for the rest of that run. The run says so in its log and prints `shunted = 1`;
- the `loop` and `model` benches' decks, which hold the converter at the three nominal corners only, run without it, and a deck that ngspice fails is solved again with it (`failure_loop_check_timestep.md`).
