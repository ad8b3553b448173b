# TDC: floating hold nodes stop the solver

Since the converter's samplers hold their decisions in the sense amplifiers themselves (`failure_tdc_deck_cost.md`, last section), part of each amplifier floats between the end of the STOP pulse and the precharge after the capture edge. On the side that went low, the output, its internal node and the tail node are tied together through conducting devices, but the tail device is off and the precharge devices are off. The cluster keeps its charge, at about 0 V, for about 3 ns. Nothing in the circuit is wrong with that, since dynamic nodes hold for far longer than this without trouble. It leaves the simulator's matrix without a conductance from those nodes to ground, though.

Two runs of the first revision with this sampler failed:

- `spur` at typ (`signoff sim ... spur --corner typ`): "Timestep too small" at 28.38 ns, 3.4 ns after a reference edge, while the DCO rang on the supply network's package inductance. The other two corners ran.
- `tdc`, mismatch sample 8 at slow: the operating point failed. Dynamic gmin stepping, true gmin stepping and source stepping all failed, with "singular matrix" at a PSP noise node. The operating point of the earlier converter had also needed source stepping in samples 1 and 7 of the last CI run.

Fix: every deck that holds the converter sets `rshunt=1e12`, a 1 TΩ resistor from each node to ground. It leaks 1 pA at 1 V, far less than the devices' own leakage, and gives the solver its path to ground. The same `spur` deck, run by hand with only that option added, ran to its end in 283 CPU-seconds. Sample 8's `tdc` run, repeated by hand with the bench and the sample's own header and netlist, converged after dynamic gmin stepping.

The option is set in the `tdc` bench, the `spur` bench and the `loop` and `model` benches' loop and TDC decks. The DCO-only decks do not have it.
