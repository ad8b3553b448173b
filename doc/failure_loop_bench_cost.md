# The loop bench ran past an hour a corner

The `loop` bench took 64 to 70 minutes of wall time a corner in the `.ci/run` of the first whole loop. The transistor deck cost 18.9 CPU-seconds per simulated nanosecond at the typical corner, and the transistor check and the settling run ran side by side, although `signoff` gives every bench one core.

## Where the time goes

The deck was profiled at the typical corner with `rusage all` on a copy of the bench's first start-phase run (codes 20, 23 and 58, 30 ns), outside `signoff` but with the header and netlist that `signoff sim` wrote for it.

| Quantity | Value |
|---|---|
| MOS devices (PSP through OSDI) | 1570: TDC 874, kit buffers 340 (24 capture loads, 61 bank and divider drivers), DCO 161, divider 159, clock buffer 20, bias 8, inverters 8 |
| analysis time | 543 CPU-s (18.1 CPU-s/ns) |
| time points, of them rejected | 15827, 1104 |
| mean time step | 1.9 ps, evenly over the whole reference cycle |
| Newton iterations | 50008 (3.2 a point) |
| device load, factor, solve | 466, 27, 8.5 CPU-s |
| memory | 1.42 GB (every vector kept) |

The time goes into device evaluation at a step of 1.9 ps, well under the 5 ps maximum step. Variants of a 14 ns run showed what sets that step:

| Variant (14 ns) | Time points | Analysis time |
|---|---|---|
| the deck as the bench writes it | 7674 | 257.5 CPU-s |
| divider held in reset | 7693 | 264.6 CPU-s |
| TDC inputs tied low | 7682 | 257.9 CPU-s |
| logic and bridges replaced by bench sources for the same codes | 3496 | 142.5 CPU-s |

Neither the divider nor the TDC sets the step. ngspice lowers `trtol` from 7 to 1 in any deck that holds an XSPICE device (it prints "Reducing trtol to 1 for xspice 'A' devices"), and the loop logic, its bridges and `d_cosim` are such devices. The oscillator's tank nodes then set a step of about 1.9 ps where the short oscillator decks, which hold no XSPICE device, take about 4 ps.

## Fix

- The decks run one after another, never side by side, since the bench has one core. That holds for the oscillator decks too.
- Every loop deck saves only the vectors that the bench reads (`save` before `run`). The waveforms written were bit for bit those of the deck without it, the analysis time was the same (544 against 543 CPU-s) and the memory fell from 1.42 GB to 245 MB.
- The transistor deck (the start-phase runs and the check) sets `xtrtol=7`, so it steps as the short oscillator decks do.
- The settling run keeps the `trtol` of 1 that ngspice sets. On a 40-cycle settling run at `trtol` 7 its phase errors moved by up to 3.0 ps and some decoded errors changed, which is too much beside a 20 ps limit, and the run saved only a third (463 against 687 CPU-s).
- The settling run is 100 reference cycles, not 160. At the typical corner the settling run of the last `.ci/run` crossed zero at cycle 42 from 65 ps and stayed within 13 ps from there, so 60 cycles before the 40 held ones leave about 40 % margin there. At the slow corner the run of this revision crossed zero only at cycle 55 from 72 ps, six cycles before the held window, so the margin is thin at slow and 120 cycles would restore it (not run). The bench prints `settled_cycle`, the first compared cycle from which the error stays within two TDC steps, and logs a warning if that falls inside the held cycles.
- The settling run now comes before the transistor check, so that its figures are written first.

## What `xtrtol=7` moves

Trapezoidal integration reads an LC oscillator's frequency low by about (ωΔt)²/12, which is 0.078 % at a 4.1 ps step and 0.017 % at 1.9 ps. On the 30 ns start-phase run at the typical corner:

| Figure | trtol 1 | xtrtol 7 |
|---|---|---|
| analysis time | 544 CPU-s (18.1 CPU-s/ns) | 313 CPU-s (10.4 CPU-s/ns) |
| time points | 15827 | 7303 |
| frequency from the divider's first period | 3.75707 GHz | 3.75468 GHz |
| start phase at the first compared edge | 832.0 ps | 848.7 ps |
| mean supply current, 0 to 30 ns | 6.2687 mA | 6.2670 mA |
| decoded error bits at the end | equal | equal |

The loop's own frequency is read 2.4 MHz (0.064 %, about eight tracking steps) lower, which is the step-size error of the short oscillator decks that give the presets. The start-phase runs and the check use the same setting, so the check still starts in lock from its own measurement. The check's figures before and after are below.

## Results

The runs below are `signoff sim signoff/kudriftclock.toml loop --corner typ` and `--corner slow` of this revision, on a machine whose load stayed near 11 on 8 cores, so every CPU time in them is inflated. The time points per nanosecond do not depend on the load: 528 at `trtol` 1 and 235 to 243 at `xtrtol=7` in the transistor deck. The typical check was run by hand on the bench's own folder with the bench's functions and codes, because the bench's own check would have ended after the other runs. It is the same deck.

| Typical corner, transistor check | `.ci/run` before, `trtol` 1 | this revision, `xtrtol=7` |
|---|---|---|
| `count_errors` | 0 | 0 |
| `sign_errors` | 0 | 0 |
| `check_start_ps` | 4.1 | 3.27 |
| largest error over the ten cycles | about 13 ps | 13.28 ps |
| `power_mw` | 7.8 | 7.82 |
| analysis time | 18.9 CPU-s/ns | 17.5 CPU-s/ns under the load above (26123 points in 111 ns) |

| Deck, typical corner | Before | After |
|---|---|---|
| start-phase run, 30 ns | 543 CPU-s, 15827 points | 313 CPU-s (scratch copy), 377 CPU-s under load, 7303 points |
| transistor check, 111 ns | about 2100 CPU-s at 18.9 CPU-s/ns | 1942 CPU-s under load, 26123 points |
| settling run | 160 cycles, 45 CPU-min | 100 cycles (826 ns), 47 CPU-min under load, about 27 CPU-min at the 1.96 CPU-s/ns of the quiet scratch run |
| the bench | decks two at a time on one allotted core | every deck one after another |

At the slow corner the bench took 358 and 439 CPU-s for its two start-phase runs and 2398 CPU-s for the settling run under the same load. Its wall time from start to the end of the settling run was 66 minutes (15:36 to 16:42 on the clock of the run), with the transistor check still to come. A slow-corner bench of this revision therefore needs about 95 CPU-minutes on this loaded machine and, from the quiet-machine costs above, about 55 on an unloaded core. That is still about twice the 30 minutes aimed at. The transistor check (about 19 CPU-minutes on a quiet core) and the settling run (about 27) are now the largest parts, and the settling run's cost is the transistor TDC and kit buffers at `trtol` 1.

## The settling run's drivers

The settling run's behavioural oscillator now reads the logic's bank words without the 61 kit drivers of the transistor deck, because those drove nothing but the oscillator's code inputs. On hand-run copies of the typical settling deck over 40 cycles, this cut the analysis time from 1115 to 660 CPU-s, and the phase error at every compared edge moved by at most 0.68 ps (0.23 ps rms). A larger maximum step (100 ps instead of 20 ps) saved only 15 % and moved the errors by up to 1.05 ps, so it was not taken.

## Ninety cycles of settling

With the converter stage that holds its own decisions, the settling runs of the verification runs (`signoff sim ... loop` at each corner, 100 cycles) entered two TDC steps of lock at cycles 31, 42 and 30 (typ, slow, fast). The settling run is now 90 cycles, so 48 cycles or more come before the 40 held ones. Read from those recorded runs, the held error over cycles 50 to 90 is 13.9, 9.6 and 9.0 ps, against 13.9, 6.4 and 9.0 ps over cycles 60 to 100. At slow the loop is still settling within 9.6 ps when the window opens. Held from cycle 45 or 40 the slow figure would be 14.9 or 20.3 ps, so the run was not made shorter than 90 cycles.

The 100 ps maximum step was tried again on the new stage at all three corners over 100 cycles. It moved the phase errors by up to 4.2 ps (slow). It took 1055 to 1187 CPU-s against 804 to 985 CPU-s for the 20 ps runs, which had run on a less loaded machine; a TDC conversion cost about a quarter more at the time of the 100 ps runs, so no saving could be seen, because the converter's own edges set most time steps. It was not taken.
