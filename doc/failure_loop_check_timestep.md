# Loop: the transistor check stops at fast

The clean-clone `.ci/run` of revision 4506ad0 stopped the `loop` run at fast in its transistor check, the ten reference cycles with every block on transistors. ngspice reported "Timestep too small" at 52.17 ns, with trouble at the tank node `outp`. The run before it, whose gain decks drove the bank bits through kit buffers, had passed the same deck at fast. Those buffers had moved the measured gains by about 1 %, which put this check at other codes (coarse 19, acquisition 24, tracking 70).

The logic's first tracking move (code 70 to 69) came at 50.76 ns, 1.4 ns before the stop. The `d_cosim` device had printed "XSPICE time is behind vtime" four times by then, the last at 50.75 ns, which means that the logic had been stepped past a time step that the analog solver later shortened. The deck is deterministic: run alone on the same files it stopped at the same time point.

Copies of the deck were run alone, each with one change:

| Change | Result |
|---|---|
| none | stopped at 52.17 ns (`outp`) |
| `rshunt=1e12` | stopped at 54.74 ns (`vss#branch`), at the falling reference edge |
| `xmu=0.45` | stopped at 98.81 ns (`vss#branch`) |
| `d_cosim` delay 10 ps or 25 ps instead of 1 ps | stopped at 0.15 ns |
| `xtrtol=5` instead of 7 | finished, 1064 CPU-s |
| maximum step 4 ps instead of 5 ps | finished, 946 CPU-s |
| `method=gear`, or `reltol=5e-4` | stopped by hand before the end, with no result |

The shunt does not help here, so the stop is not the floating hold nodes of `failure_tdc_floating_hold.md`. The cause was not isolated beyond this. The 4 ps run still printed the `d_cosim` message five times and finished, so that message alone does not stop a run.

Fix, in `model/loop.py`:

- The transistor decks (the start-phase runs and the check) step at most 4 ps. Their time step is about 4 ps anyway, set by the tank nodes, and the 4 ps check at fast cost 8.5 CPU-s a simulated ns alone, against 9.1 for the 5 ps deck up to its stop.
- A loop deck that ngspice stops is solved again with `rshunt=1e12`, and a transistor deck also with a 3 ps maximum step. The rest of the run keeps both. The failed run's log stays beside the deck as `NAME_failed.log`, the run says so in its log, and it prints `careful = 1` (the `model` run `loop_careful = 1`). A deck that stops both ways stops the run.

## The 4 ps step alone was not enough

In the clean-clone `.ci/run` of the revision with the 4 ps step (run M, e78fab4), the start-phase runs at 4 ps put each check at new codes, and the checks at typ and fast stopped again: at 76.94 ns (trouble at the coil model's `sub_a`) and at 58.84 ns (`vss#branch`). Each stop came 0.1 to 2 ns after a move of the tracking code's least significant bit, like the first one. Both checks then ran to their end with the shunt and the 3 ps step, and read count errors 0 and sign errors 0. The slow check ran at 4 ps.

`method=gear` was also run alone on the decks of both stops at 4 ps and on the first one at 5 ps. It stopped the fast deck of run M at 50.80 ns, 40 ps after that run's first tracking move, and ran the other two to their end (1139 and 1355 CPU-s). Gear is therefore no cure either, and its frequency error differs from that of the gain decks, which use trap, so it was not taken.

What sets the stop was not found. Each setting that was tried finished some of these decks and stopped others, so the bench keeps the 4 ps step and solves a stopped deck carefully. In run M the retry message quoted ngspice's error line, and `signoff` voids a run whose output holds one, so the typ and fast runs counted as giving no value although both had finished. The message now names the kept log instead.
