# TDC: the first code beside zero is two to three steps wide

With narrow zero codes the bench shows a second non-linearity: the codes +-1.5 are 27 to 29 ps wide at typ (three steps) and 20 to 22 ps at fast, while every code further out is about one step wide. The design before the START/STOP change had the same 25 ps codes beside its wide zero codes.

Every threshold from stage 1 on is pushed out by about two steps, and stage 0's is not. The most likely cause is the kickback of each sense amplifier into the START line: when the STOP tap fires a stage while START is still rising at that stage's taps, the falling amplifier nodes couple through the input pair's gates and delay START for the stages behind it. Stage 0 takes START straight from the PFD, where no amplifier sits.

A first attempt fed the input pair from two kit inverters off the line instead of the line nodes. In a hand-run deck at typ the count then stayed 0 from -45 to +45 ps, because the extra inverter in the complement input moves the sampling point by tens of picoseconds, so the START delay has to be placed again before that version can be judged. It is not in the cell.
