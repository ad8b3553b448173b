# Spur bench: the shared-supply deck stopped on its time step

## What failed

After the PFD's reset was made to wait for a grant, `signoff sim signoff/kudriftclock.toml spur --corner typ` stopped with "Timestep too small" at 25.43 ns (trouble reported at `coarse0`), 180 CPU-s into the deck, shortly after the tracking bits switch and the fourth conversion starts. The same deck with the previous PFD ran through, and the new deck ran through with a 4 ps step in place of 5 ps (445 CPU-s, hand-run copies of the run's deck). The cause inside the deck was not found. As with the loop bench's transistor check, the stop moves with small changes of step and circuit, so it is taken as a solver failure rather than a circuit one.

## Fix

`benches/spur.py` solves a deck that ngspice stops with "Timestep too small" once more at a 4 ps step and prints `careful = 1` for that run (0 otherwise). Any other ngspice error, or a second stop, still fails the run.
`signoff sim signoff/kudriftclock.toml spur --corner typ` on revision 722d7b1 with this change then ended with `careful = 1`, `ref_spur_dbc` −53.07 dBc (row met) and 606 CPU-s of ngspice for both decks. The same bench at slow and fast on revision 8bb7967 ran through at 5 ps (`careful = 0`) with −53.24 and −52.94 dBc, in 358 and 366 CPU-s of ngspice.
