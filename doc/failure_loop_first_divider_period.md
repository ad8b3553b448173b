# The loop bench timed the divider's first period, whose first edge comes late

## The failure

In the `.ci/run` of the revision that added the bias filter (run Q), the `loop` bench's transistor
check at slow started 1.9 ps from the reference edge and then drifted by about 9 ps a cycle, to
88.7 ps after ten cycles (`check_error_ps`). The logic lowered the tracking code from 46 to 42, the
right way, but ten cycles are short of the loop's time constant. At typ and fast the check drifted
by 0.2 and 1.6 ps a cycle. The start-phase runs at slow had also moved the acquisition bank twice
(27, 34, 31), with a secant unit of −5.69 MHz against the short decks' −3.42 MHz.

## Cause

Each start-phase run took the loop's own frequency as 30 divided by the time between the divider's
two edges, the first after the divider's release and the compared one. The oscillator's own edges
at the divider's input (`clk_div`) in the same runs give a different frequency:

| Run at slow (codes) | From the divider's period | Counted on `clk_div` |
|---|---|---|
| first start-phase run (27, 66) | 3.77331 GHz | 3.75227 GHz |
| second (34, 64) | 3.73405 GHz | 3.72890 GHz |
| third (31, 68) | 3.74350 GHz | 3.73802 GHz |

In the transistor check the oscillator ran at a steady 3.7454 GHz on `clk_div` from 10 ns on, while
the divider's first period was 7.9951 ns and every later one 8.008 to 8.010 ns. The divider's first
edge after its release comes 11 to 45 ps late at slow (45 ps in the first start-phase run, 15 ps in
the check), so its first period reads short and the frequency up to 21 MHz high. At typ the first
period is 2.4 to 3.0 ps short and at fast 0.1 to 0.5 ps. The `div` bench prints the same effect as
the spread of the release delay (131 ps at slow). This is
the cause that `doc/failure_loop_acquisition_move.md` left unseparated: the acquisition unit of the
loop deck is not larger than the short decks' one, the first start-phase run read the loop 21 MHz
too high.

The bias filter is not the cause. The same check deck at slow, run by hand to 60 ns with the filter
switch held closed, drifted by 8.5 to 8.9 ps a cycle against 9.8 with the switch as the logic
drives it, and its oscillator ran at 3.7458 GHz.

## Fix

`model.loop.start_phase` counts the oscillator's rising edges at the divider's input between the
divider's two edges and takes the frequency from the first and last of them. The phase of the
compared edge is still read at the divider's output. On the start-phase runs of run Q this gives
3.75248 GHz at slow where the bench read 3.77331, so the first run needs no move of the
acquisition bank. `tests/test_loop.py` checks it on a clock whose divider's first edge is 15 ps
late.

## Result

`signoff sim signoff/kudriftclock.toml loop --corner slow` of this revision (schematic) found the
loop at 3.75248 GHz at codes 27 and 66 and needed no move of the acquisition bank. It predicted
3.74986 GHz at codes 27 and 75. The transistor check started 8.5 ps from the reference edge and
drifted by 2.2 ps a cycle at first and 1.7 at the end, to 26.1 ps (`check_error_ps`, against 88.7
before), so the loop there ran about 0.8 MHz above the prediction. `count_errors` and
`sign_errors` stayed 0, the settling run held 10.97 ps over its last 40 cycles (`lock` at most
20 ps), `agree_pct` was 7.9 %, and the run used 2515 CPU-seconds against 3183 in run Q, since the
two start-phase runs after the moves are gone.

In the `.ci/run` of the same revision (run R) no corner moved the acquisition bank. The checks'
largest errors were 30.8 / 26.1 / 42.4 ps at typ / slow / fast, against 13.4 / 88.7 / 23.8 ps in
run Q, where the high reading at typ and fast had happened to offset a second error.

## Still open

Counted on the divider's input, each check's oscillator runs above the frequency that its
start-phase run and the measured tracking step predict: 3.75093 against 3.74991 GHz at typ,
3.75083 against 3.74986 at slow and 3.75168 against 3.74999 at fast (run R). The start-phase runs
at the same acquisition codes read 3.75236, 3.75248 and 3.75150 GHz at tracking codes 62, 66 and
66, so the tracking correction (8, 9 and 5 steps up) moved the check's oscillator by −1.4, −1.7
and +0.2 MHz against the −2.5, −2.6 and −1.5 MHz that the measured step gives. The start-phase runs hold the
logic disabled and the check runs it enabled. Whether the tracking bank's step near mid code
differs from its mean over the whole bank, or the enabled converter and logic move the oscillator,
has not been separated. The logic pulls the error in (71 to 73 at fast within ten cycles), and
every count and sign of the checks is right.
