# TDC: the simulator's time step put bubbles into the transfer

The first 1 ps ramp of the steered converter at typ (`signoff sim ... tdc --corner typ`, bench of that revision with `trtol=1`) read +1.5 at 8.49 ps, +0.5 at 9.43 ps and +1.5 again at 10.66 ps. Hand-run decks then converted the same input eight times and got the same code every time after the first, while a 0.25 ps ramp moved the simulated START−STOP difference by up to ±0.7 ps from one input to the next.

The converter has no history, so the scatter is the simulator's: with `trtol=1` the time points around the edges fall differently for each input, and the decision of a sampler within a fraction of a picosecond of balance follows them. A bisection to 1 ps would then find stretches of the wrong code inside its brackets.

The bench now locates the edges with `trtol=0.35`, at which a 0.25 ps ramp moved START−STOP smoothly (about 1.5 times the CPU a conversion; `reltol=1e-4` was as smooth at 2.4 times). The coarse ramp and the sign points keep `trtol=1`, because a coarse point read wrongly only moves the edge that the tighter decks then locate between the coarse points.
