# The loop bench's acquisition move landed 21 MHz low at the slow corner

At the slow corner, the loop's own frequency at the preset codes is 3.78126 GHz. The short oscillator decks give 3.75009 GHz, so the loop runs 31 MHz above them. The bench therefore moves the acquisition bank by nine units (27 to 36), using the unit that the short decks measure (−3.418 MHz). In the `.ci/run` of this revision, the second start-phase run at the new codes measured 3.72884 GHz. The nine units had moved the loop by about 52 MHz, not 31 MHz, which leaves it 21 MHz low.

The tracking bank cannot cover that from code 68: it would need about 74 steps of 0.286 MHz downwards. In the same run:

- The settling run, now fitted to the measured 3.72884 GHz, held a peak error of 3584 ps over its last 40 cycles. The `lock` row is missed at slow.
- The transistor check started 0.07 ps from the reference edge and then drifted to 492 ps within its ten cycles. Its count and sign figures (0 and 0) are real.

The earlier prediction hid this. It took the frequency after the move as the prediction itself, so the settling run saw no error.

Cause: the unit measured in the short decks does not hold for the loop deck after a move. The first divider periods, on which every start-phase run bases its frequency, fall while the oscillator is still settling after start-up. A unit size that changes across the bank would also do this. Neither cause has been separated yet.

## Fix

After each measured move, the bench now takes the acquisition unit from the last two measured points (a secant step, with the tracking code's share removed), moves the bank again to put the tracking code at mid code, and measures once more. It stops when the tracking code that the last measured frequency needs lies inside 16..111. It stops with an error after three measured moves, when the bank is at an end, or when the measured unit has the wrong sign or is zero. The tracking correction after the last measured point is predicted, as it always was where no move is needed. `tests/test_loop.py` checks the search against an oscillator whose unit is 1.7 times the short decks' (two moves, exact codes) and checks each way it must fail.

## Result

In `signoff sim signoff/kudriftclock.toml loop --corner slow` of this revision, the transistor deck ran at `xtrtol=7` (`doc/failure_loop_bench_cost.md`), which reads the loop's frequency 12 MHz lower at slow than the `trtol` of 1 before.

| Run at slow | Codes (acq, fine) | Loop frequency | Start phase | Tracking code needed |
|---|---|---|---|---|
| short decks | 27, 66 | 3.75009 GHz | | |
| first start-phase run | 27, 66 | 3.76914 GHz | 1037.4 ps | 133 |
| second, after a move of six units at −3.418 MHz | 33, 61 | 3.73928 GHz | 1175.6 ps | 24 |

The move again overshot. The six units moved the loop by 31.3 MHz, 5.2 MHz a unit against the short decks' 3.418. The result was 10.7 MHz low, which the tracking bank reaches at code 24, so the search stopped after one move without a secant step. The predicted frequency at codes 33 and 24 is 3.74987 GHz, with a start phase of 1098.9 ps.

| Settling run | typ | slow |
|---|---|---|
| `start_error_ps` | 65.1 | 71.8 |
| `hold_error_ps` (last 40 of 100 cycles) | 13.3 | 5.2 |
| `hold_pp_ps` | 7.1 | 6.6 |
| first cycle within two TDC steps (`settled_cycle`) | 26 | 40 |
| first cycle past zero | 39 | 55 |

`lock` is met at slow (5.2 ps against 20 ps), and `lock_typ` and `lock` at typ still are. Note that at slow the error first crossed zero at cycle 55, six cycles before the held window begins, so the margin of the 100-cycle run is thin there. The fast corner was not run with this revision, because the machine had no core for it. The transistor check at slow, run by hand on the bench's folder with the bench's codes because the bench's own check would have ended too late, gave `count_errors` 0, `sign_errors` 0, `check_start_ps` 4.09 and `power_mw` 6.21. It drifted by about 11 ps a cycle to 102 ps, so the loop ran about 5 MHz below the prediction. The predicted correction of 37 tracking steps (61 to 24) missed by about 18 steps. A further start-phase run after a large tracking correction would catch that, at the cost of one more run. The cause of the large unit in the loop deck was found later: the divider's first edge after its release comes late, so the first period read the frequency high (`doc/failure_loop_first_divider_period.md`).
