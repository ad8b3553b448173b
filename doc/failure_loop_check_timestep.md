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

## The check starts careful

A `signoff sim signoff/kudriftclock.toml loop --corner typ` run of revision ca21fb5 stopped its check again, at 85.22 ns (codes 20, 23 and 75, start phase 883.0 ps), and solved it carefully. The failed solve cost 565 CPU-s for 85 ns and the careful one 1061 CPU-s for 111 ns, so the stop cost the run about 9 CPU-minutes. The run took 2829 CPU-s in all.

Copies of that check were run by hand, several side by side, each with one change:

| Change | Result |
|---|---|
| none | stopped at 85.22 ns (`vss#branch`) |
| `d_cosim` delay 3 ps instead of 1 ps | stopped at 76.37 ns (`xpll.xcoil.sub_b`) |
| `dac_bridge` edges of 60 ps instead of 20 ps | stopped at 109.58 ns (`vss#branch`) |
| `adc_bridge` delays of 5 ps instead of 1 ps | finished |
| `itl4=60` | stopped at 85.22 ns, as with none |
| the default sparse solver instead of KLU | stopped at 62.23 ns (`xpll.outp`) |
| `xtrtol=100` | stopped at 14.00 ns, on the falling reference edge |
| `rshunt=1e12` | finished |
| a 3 ps maximum step | finished |
| `resume` after the stop | restarted the analysis from time zero, so it cannot carry a run past a stop |

Every stop ended at ngspice's smallest time step (5e-24 s). Before the stop at 85.22 ns the solver took a step of 3.95 ps and one of 0.06 ps, with the converter's outputs, the reference and the logic's words all quiet, 10.3 ns after the tracking code moved from 74 to 75. Since `itl4` did not move the stop by a time step, the iteration limit is not what ends it. Any change of the solution path moves the stop or removes it, and none of the changes removed it on every deck, so the cause is still not found.

The check therefore starts at the careful level (the shunt and a 3 ps step). That level has finished every check that it was given (typ and fast in runs M and N, typ here). A check that still stops is solved once more with a 2.5 ps step, and the run prints `careful = 2`. `careful` now names the level that a stop forced on the run, so a check that finishes at its own starting level leaves it at 0. The start-phase runs keep the 4 ps step, because they are 30 ns long and their stops are rare. The settling run and the TDC-step deck gain only the shunt from level 1 on, so a stop of either at level 1 ends the run at once instead of solving the same deck again.

## The stop at fast in the two-chain revision

The check of the `signoff sim signoff/kudriftclock.toml loop --corner fast` run at the start of this work (codes 19, 22 and 71, start phase 699.4 ps, alpha 8/16, beta 6/1024) was rebuilt from that run's folder and run by hand, as the bench writes it and with one change at a time, each bounded by its simulated time. Its logic outputs were also dumped as a VCD (`eprvcd`) in one copy.

| Run | Change | Result |
|---|---|---|
| c0 | none, level 0 (4 ps) | stopped at 62.63 ns (`vss#branch`), 623 CPU-s |
| c1 | none, level 1 (the shunt and 3 ps), as the bench starts the check | stopped at 58.80 ns (`vss#branch`), 711 CPU-s, which is where the stop of the whole CI run came |
| d0 | c0 with the VCD of every digital node | stopped at 62.63 ns, as c0 |
| b0 | `d_cosim` delay 1 ns, so that it never shortens a time step | stopped at 1.14 ns (`xpll.outn`), 145 ps after the logic's first words switched every bank bit at once |
| q5 | b0 with 200 ps bridge ramps instead of 20 ps, to 3 ns | finished |
| q6 | b0 without `xtrtol=7` (`trtol` 1), to 3 ns | finished |
| v7 | c0 with 200 ps bridge ramps, whole check | stopped at 77.44 ns (`xpll.outp`), 806 CPU-s |
| v8 | c1 with 200 ps bridge ramps, whole check | finished, 1389 CPU-s |

Every stop of c0, c1 and v7 came after a reference edge at which the logic's outputs changed and `d_cosim` printed "XSPICE time is behind vtime", 0.08 to 3.9 ns later. Each of these runs printed that message at five reference edges, and only the last of them was followed by a stop. In c0 the tracking code moved at 50.73 ns (71 to 70) and 58.73 ns (70 to 71), and the stop came at 62.63 ns. The VCD shows no digital event between the converter's `done` at 60.33 ns and the stop, and the solver had taken even 4 ps steps up to the stop, so the stop itself does not fall on an event of the logic or the bridges. From the last 4 ps step the step then fell to 5e-24 s without another accepted point, so even a vanishing step found no solution there.

A switch of every bank bit while the tank oscillates (b0) stops the deck at once, and a slower bridge ramp or a tighter truncation tolerance lets that short deck pass. On the whole check the slower ramp removed the stop at level 1 (v8) but only moved it at level 0 (v7), where the tracking code then moved the other way (71 to 72 at 50.82 ns, 72 to 73 at 74.82 ns). That is what every earlier change did, so the 200 ps ramps were not taken.

The cause was not found in these eight runs. What is known: the stop follows a move of the logic's outputs by up to 4 ns, it is not on an event, and it depends on the bank words' edges and on the truncation tolerance as much as on the step. The check therefore keeps its careful start and the retry ladder. Candidates for the next round are the PSP devices' internal noise node (`NOI`), which `I(NOIR) <+ V(NOIR)/mig` ties to ground through a conductance that moves over many decades with bias and which ngspice already reported as singular at the operating point (`xpll.xtdc.xmutex`), and registering the logic's words so that they change at a fixed, breakpointed time after the reference edge.

The `signoff sim signoff/kudriftclock.toml loop --corner fast` run of the two-chain revision wrote the same check as c1, stopped it at 58.80 ns and finished it at level 2 in 1514 CPU-s, with count errors 0 and sign errors 0 (`doc/failure_loop_wall_time.md`).
