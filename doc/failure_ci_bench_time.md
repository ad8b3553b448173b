# CI ran past the benches' time-outs

The `.ci/run` of the first whole loop took two hours and ended SIGNOFF FAIL. The `model` bench at the typical corner had not finished after its 30 minutes, three times, so its rows had no value. The same design had passed through `.ci/run` in 52 minutes in an earlier session.

Cause: the machine ran ngspice about four times slower than when the budget was measured (the machine kind is the same; whether the host was is not known). The same TDC deck cost 7.8 CPU-seconds a conversion, against 1.78 in `failure_tdc_latch_kickback.md`, and the whole loop deck cost 18.9 CPU-seconds per simulated nanosecond at typ, against 4.3. A pure Python loop of 10^7 additions took 1.05 CPU-seconds, which gives later runs a yardstick. At that speed every bench ran far past the plan's budget:

- the TDC ramp took about an hour a run;
- the width sweep took up to 15 minutes a width with other runs beside it;
- the loop bench's TDC-step deck ran at a fixed 5 ps step and took 19 minutes with other runs beside it, and the loop bench as a whole passed its 40-minute time-out.

Fix, with each part checked on one bench at the typical corner:

- `tdc`: the ramp is first simulated every 6 ps. The 1 ps inputs are then simulated wherever two neighbouring points differ by two codes or more, across the sign change, and around each side's first and last code edge. Each of these stretches is preceded by the two 1 ps inputs before it, so its history is the 1 ps ramp's. Between two neighbours that differ by at most one code, every code between them was produced. The missing codes, step, range, skew and sign errors are therefore those of the full 1 ps ramp. A test holds this against a recorded full ramp. What a 6 ps point cannot see is a single wrong conversion between two coarse points that agree. At the typical corner it made 147 conversions where the full 1 ps ramp made 482, and both gave the same step, missing codes, range, sign errors, skew and conversion time.
- `model`: the static bank bits of the width sweep are held by bench sources instead of kit buffers. The drivers took half the kick transient's time and moved the frequency by 0.2 MHz and the impulse sensitivity by about 1 % at one width. The transient decks use the KLU solver, whose result differed from the default solver's by 2e-5 rad in phase step. The four widths after the first run side by side.
- `loop`: the TDC-step deck uses the `tdc` bench's time-step settings. The oscillator gains run two at a time. The transistor check and the settling run are independent, so they run side by side. A second start-phase run is made only after an acquisition move.
- The time-outs follow the measured costs: `tdc` 60, `loop` 120, `model` 40 and `dco` 30 minutes. In the `.ci/run` of this revision a loop run took about 70 minutes of wall time.

Result: the `.ci/run` of this revision took 111 minutes on 8 cores (708 CPU-minutes) and no bench reached its time-out. That is still well over the 45 minutes of the plan at this machine's speed. The TDC runs take 20 to 27 CPU-minutes each, against a budget of 5, and there are 13 of them.

## Second pass: one core a bench

A later whole `.ci/run` had not finished after 173 minutes on a machine with nothing else running, with the six loop decks at 40 to 49 CPU-minutes each. `signoff` gives every bench one core and has no setting for more, so the decks that the benches ran side by side oversubscribed the machine. Each bench now runs its decks one after another, and the costs were cut where a profile showed a cause:

- `loop`: ngspice lowers `trtol` to 1 in any deck that holds an XSPICE device, so the transistor decks set `xtrtol=7` and step as the short oscillator decks do (18.1 to 10.4 CPU-s/ns on a quiet core). Every loop deck saves only the vectors that the bench reads. The settling run keeps `trtol` 1 and is 100 reference cycles long instead of 160 (`failure_loop_bench_cost.md`).
- `model`: the width sweep runs its widths one after another at 50 time steps a cycle, with tuning guesses from the widths already tuned, 14 to 15 CPU-minutes a corner (`failure_model_sweep_cost.md`).
- `tdc`: no solver setting is cheaper without moving the code edges, because device evaluation of the 874 kit transistors takes 93 % of the run (`failure_tdc_deck_cost.md`). The coarse ramp is now spaced by three quarters of the step at slow, which saves about a sixth of the conversions there and in the ten mismatch samples.

## Third pass: the loop runs started last

In the whole `.ci/run` of the revision after the second pass, `signoff` gave each of its 35 bench runs one of eight slots in the order of the locked rows, so the three loop runs, which are the longest, had not started 60 minutes into the run. Under that load a TDC run took 32 to 37 minutes of wall time and a model run 37 to 43, so the loop runs could not have ended within the 120 minutes of CI.

- `make test` now passes `-j 36` to `signoff run`, so every bench run starts at once and the runs share the eight cores. Each bench still runs its own decks one after another. The time-outs (`minutes`) are 110 for every bench, because under that schedule every run ends near the end of the whole run.
- The settling run's behavioural oscillator reads the logic's bank words straight. The 61 kit drivers that stood between them loaded nothing and took 40 % of the run (1115 against 660 CPU-s for 40 cycles at typ, hand-run copies of the bench's deck), and no phase error moved by more than 0.68 ps. The transistor decks keep their drivers.

This has not yet been timed as a whole run.

## Fourth pass: the loop runs first

The `.ci/run` of revision 3038267 on a clean clone with an empty HOME took 99.8 minutes on 8 cores and ended SIGNOFF OPEN. Each bench run now prints its own CPU time (`cpu_s`, the run's process and every simulator it waited for), and the 35 runs used 630 CPU-minutes: `tdc` 298, `loop` 163, `model` 80, `spur` 39, `dco` 35, `div` 10, `clkbuf` 3 and `logic` 2. A loop run took 52 to 57 CPU-minutes. Its decks must run one after another, because each start phase and settling run depends on the one before.

Cause: with every run started at once, the kernel gave each of the 35 runs the same share of the cores. The loop runs had therefore used only about a third of their CPU time when the `tdc` runs ended, about 65 minutes into the run, and for the last 25 minutes three loop runs had the machine to themselves while five cores stood idle. A TDC conversion cost 8.5 to 9 CPU-seconds in that run against 7.6 on a quiet machine, so sharing also cost about 15 % of the CPU time.

Fix:

- Every bench except `loop` and `model` runs under `nice -n 10`. The six long chains then take about six cores from the start, and the short decks fill the rest and run on after them.
- The `spur` deck drops `trtol=1`. With its 5 ps maximum step the converter's edges are already resolved, as in the loop's transistor deck. At typ it gave 347 instead of 751 CPU-seconds, a DCO 2.3 MHz (0.06 %) lower, K_fine 1.1 % smaller and the coupled tone at −60.1 instead of −59.7 dBc. The reference spur moved from −52.5 to −51.0 dBc, because the loop pattern's tones follow K_fine.

Result: the `.ci/run` of revision 520ad5a, which holds both changes, took 69.4 minutes on 8 cores and ended SIGNOFF OPEN. Its runs used 533 CPU-minutes: `tdc` 264, `loop` 148, `model` 67, `dco` 27, `spur` 17, `div` 7, `clkbuf` 2 and `logic` 2. The loop runs ended after 59 minutes, and the `tdc` runs kept every core busy to the end. Fewer runs competed for the cores at any moment, so the same decks also cost 10 to 20 % less CPU time than in the run before (a TDC conversion 7.2 to 8.5 CPU-seconds).

What remains: 533 CPU-minutes need 67 minutes on 8 cores even with no idle core, against the 60 minutes that a CI run may take. Half of it is the `tdc` bench, whose cost lies in device evaluation of the converter's 874 kit transistors, 35 a stage (`failure_tdc_deck_cost.md`). Its 13 runs make 130 to 150 conversions each. Meeting 60 minutes needs a converter stage with fewer transistors, for example samplers that hold their decision without the kit SR latch and output inverter (14 of the 35), which is a change of the circuit, its rows and the loop together.

## Fifth pass: fewer transistors and fewer conversions

The `.ci/run` of the revision with 35-transistor converter stages took 77.9 minutes and 603 CPU-minutes (`tdc` 292, `loop` 169, `model` 79). The converter stage now holds its decision in its sense amplifier, so a stage has 25 transistors and the converter 692 instead of 874 (`failure_tdc_deck_cost.md`). The landing CI of that revision (2ac07a9) took 64.4 minutes, still more than 60.

Two further changes came next (`failure_tdc_deck_cost.md`, `failure_loop_bench_cost.md`):

- A mismatch sample converts its refined intervals at 2 ps before 1 ps and has no sign points. The corners keep their 1 ps stretches.
- The settling run is 90 cycles instead of 100.

Run J is the clean-clone `.ci/run` of the revision with both (cc74f00, empty HOME, nothing else running). It took 62.5 minutes and ended SIGNOFF OPEN with 31 of 38 items met and the failures equal to `signoff/pending`. Its runs used 479 CPU-minutes: `tdc` 191, `loop` 146, `model` 79, `dco` 31, `spur` 18, `div` 9, `clkbuf` 3 and `logic` 2. A sample took 724 to 919 CPU-seconds, and a corner 973 to 1074. The loop runs ended after 52 to 55 minutes. The three corner runs of `tdc` were the last to end, about two minutes after the last sample, with five cores idle.

The same decks cost 20 to 30 % more CPU time in a whole run than alone. A `model` run took 1483 to 1669 CPU-seconds in run J against 1145 to 1257 in runs of one bench at a time, and a `loop` run 2803 to 3024 against 2327 to 2583. Short TDC decks started eight or 24 at a time cost only 6 to 7 % more than one alone, so the difference comes from the larger decks sharing the caches and memory of the machine. It is not a question of the schedule.

After run J the oscillator decks that measure the bank gains (six in each `loop` and `model` run, and the heating-drift deck) hold their static bank bits with bench sources, as the width sweep does. The kit buffers that had driven them took a third of each deck's time (64, 56 and 55 against 39, 40 and 39 CPU-seconds at typ, three decks hand-run side by side) and moved the frequency by 0.1 to 0.5 MHz and the tracking step by 1.0 %. The loop decks keep their drivers. The mismatch samples of `tdc` also run at a lower priority than its corners, so that the bench's runs end together.

Run L, the clean-clone `.ci/run` of the revision with that change (4506ad0), ended SIGNOFF FAIL after 62 minutes, because the `loop` run at fast stopped in its transistor check (`failure_loop_check_timestep.md`). Its other runs used 439 CPU-minutes: `tdc` 200, `loop` 99 for two corners, `model` 75, `dco` 34, `spur` 18, `div` 9, `clkbuf` 3 and `logic` 3. A deck alone was also run beside them for part of that time, so the wall time of run L says little.

A shorter gain deck was tried and dropped: read from 4 ns instead of 7 ns and stopped at 11.5 ns instead of 15 ns, it would save about a fifth of each of the 39 gain decks of a whole run. On the decks of run L at the three corners, the DCO read 4.4 to 6.1 MHz lower than from 7 ns and the tracking step 1.4 % smaller at typ, because the oscillator and its bias are still settling at 4 ns.

Run N, the clean-clone `.ci/run` of bf3f60e (empty HOME, nothing else running), took 61.8 minutes and ended SIGNOFF OPEN with 31 of 38 items met and the failures equal to `signoff/pending`. Its runs used 467 CPU-minutes: `tdc` 174, `loop` 160, `model` 73, `dco` 30, `spur` 17, `div` 9, `clkbuf` 3 and `logic` 3. The `loop` runs at typ and fast solved their transistor checks twice (`failure_loop_check_timestep.md`), about 20 CPU-minutes, and the longest `loop` run took 56 CPU-minutes. The 60 minutes are still not met.

## Sixth pass: the check starts careful

In run N the checks at typ and fast stopped at 4 ps and were solved again with the shunt and a 3 ps step, which cost about 20 CPU-minutes and put the longest `loop` run at 56 CPU-minutes. The check now starts with the shunt and the 3 ps step (`failure_loop_check_timestep.md`). That costs more where the check would not have stopped, as at slow in run N, and less wherever it would have.

Run O, the clean-clone `.ci/run` of 5e77e3c (empty HOME, nothing else running), took 56.3 minutes and ended SIGNOFF OPEN with 31 of 38 items met and the failures equal to `signoff/pending`. Its runs used 440 CPU-minutes: `tdc` 167, `loop` 142, `model` 72, `dco` 28, `spur` 17, `div` 9, `clkbuf` 3 and `logic` 2. No check stopped. The `loop` runs took 45.9, 49.5 and 46.7 CPU-minutes at typ, slow and fast. At slow the start-phase runs moved the acquisition bank twice, so three of them ran (16 minutes of wall time), and that run ended last of the three. Every one of the 35 runs ended within the last four minutes of the run, so the machine stayed busy to the end.

What was looked at and not taken:

- `.options bypass=1` on a TDC deck of 13 conversions gave the same iterations and time points as without it, so the kit's PSP devices are not bypassed.
- Eight copies of that deck at once cost 90 to 112 CPU-s each, against 85 CPU-s for one alone, so sharing the machine costs about a fifth more CPU time.
- Merging the bank-gain decks in pairs and a reach of the TDC ramp that grows only when full scale is not reached were estimated at 5 to 6 CPU-minutes each and not built.

The run's CPU time is still mostly the evaluation of the kit's PSP transistors. Any further large saving needs fewer transistor evaluations in the converter.

Run P, the clean-clone `.ci/run` of 037384a, which changes only how a stopped loop deck is solved again, took 57.8 minutes and 453 CPU-minutes (`tdc` 176, `loop` 147, `model` 68) and gave the same figures as run O to the last digit. No deck stopped in either run.

## Seventh pass: the floor of the converter bench

Since run P the converter gained the steering cell and the mutex, and the `tdc` bench now locates every code edge of every run, both sides of every stage, to 1 ps (`tdc.md`). Run K, the clean-clone `.ci/run` of 6d1ad1b, took 109.9 minutes and 812 CPU-minutes, of which `tdc` took 395. The landing CI of 8893cbf passed in 102 minutes. Run M, the clean-clone `.ci/run` of a59a318 with the same benches and one more planted fault, took 95.3 minutes and 697 CPU-minutes, of which `tdc` took 297, so the same decks vary by about a seventh from one whole run to the next.

Where the time goes, from hand-run copies of the bench's deck writer on revision 8893cbf (schematic, slow corner header, the deck `benches/tdc_sweep.sp`, nothing else running on the machine):

- A deck of a warm-up and six conversions took 54.5 to 59.4 CPU-s (3046 accepted and 1158 rejected time points, 16317 iterations). ngspice's `rusage all` gave 58.2 of its 62.8 s of analysis as device evaluation (matrix load), so the solver and the time-step control hold only a tenth of the run.
- The same deck with `vntol=1e-5 abstol=1e-10`, `vntol=1e-4 abstol=1e-9`, `newtrunc` or `itl4=20` took 51.6 to 53.1 CPU-s against 54.5 for the unchanged deck in the same batch, within the scatter. `method=gear` took 76.2, the sparse solver 66.4 and `chgtol=1e-15` 107.9. `reltol=2e-3` took 44.0 and `trtol=1` 39.7, but they moved START−STOP by up to 0.73 and 0.92 ps against the input, which the 1 ps edges cannot take (`failure_tdc_sim_accuracy.md`). Every variant read the same codes.
- A deck of a warm-up and seven conversions cut after stage 4, 8, 12 and 16 (the front-end cut of the bench, `front_end_netlist`) took 27.1, 36.7, 47.9 and 58.1 CPU-s against 68.7 for the whole converter, five decks at once. A stage adds about 2.6 CPU-s to such a deck, the rest of the converter about 16.

What a run needs: each of the 32 line edges takes at least three whole-converter conversions (the guess, then 1 ps around the place that the taps give), and in the runs of the crossings the lines took 105 to 128 conversions with their warm-ups. The front end adds about 30 conversions at a third of the cost, and the scout three. At 8.5 CPU-s a conversion on a quiet machine that is about 15 CPU-minutes a run, or 200 CPU-minutes for the three corners and ten samples before the corners' sign points, and a whole run adds 20 to 30 % for sharing the machine. Locating each line edge in a deck cut after its group of four stages would save at most about a fifth of the lines, less each round's extra warm-ups, and it does not convert as the whole converter does: in slow mismatch sample 4 a deck cut after stage 8 and the whole converter, each a warm-up and six conversions at ±50.25, ±70.25 and ±95.25 ps, gave START's lead over STOP at the same taps up to 0.63 ps apart (already at stage 1) and read 8 against 7 at +70.25 ps, where stage 7 saw a lead of 1.19 against 0.55 ps. That is more than half the 1 ps tolerance, so the cut was not taken.

So the bench cannot come within 100 CPU-minutes while every sample measures every code of both sides to 1 ps with this simulator and this converter: that needs fewer transistor evaluations, or fewer edges measured in CI. `ci_time` stays in `signoff/pending`.

## Eighth pass: the mismatch samples in CI bisect five edges

After run M, three clean-clone `.ci/run`s on this machine took 117.6 to 120.2 minutes and 812 to 888 CPU-minutes, near CI's limit of 120, and two landing CI runs failed after 116.5 and 117.7 minutes. In each, `tdc` runs were stopped at signoff's 110-minute bench limit with their rows empty: the ten slow mismatch samples each bisected all 40 code edges (132 to 208 conversions a sample at 10 to 14 CPU-s each on this machine), niced under the loop and model chains, and in the last of them the corners too ran out of time behind them.

Fix: in CI a mismatch sample bisects only the edges that its rows met in CI need, the sign flip, count 1 on each side (the zero codes) and each side's full scale (the mean step), and every conversion still counts toward failed conversions. The corners keep all 40 edges, and the seeds and the number of samples stay. The every-code measurement of the samples is `make tdc-codes`, outside CI, and the rows that only it measures (`tdc_missing_mismatch`, `tdc_code_narrow_mismatch`, `tdc_code_wide_mismatch`) stay in `signoff/pending` with run W's figures. In run AB (README) the ten samples took 29 to 49 conversions and 70.7 CPU-minutes together, against about 300 in run M, and each sample's step and zero codes lay within the 1 ps edge tolerance of run W's.

The cut alone was not enough on this machine. Run AC, the clean-clone `.ci/run` of 782ad40 with the cut, was stopped after 81 minutes, when it could no longer end in time: the model runs had ended after about 70 minutes (2675 to 2777 CPU-s each) and the loop runs were in their last decks, but the `tdc` corner runs, under `nice -n 10` with some thirty other runs, had had about 4 CPU-minutes each in the last 20 minutes and stood in their first round of the lines, about 40 of some 200 conversions. Such a run is a chain of decks that must run one after another, about 45 CPU-minutes on a busy machine, so it can't wait for the loop runs to end. The corner runs now run at the loop and model runs' priority, and the samples, a fifth of a corner's work each, lower their own priority to nice 12. An estimate that shares the eight cores among the runs by their nice weights, with each run's CPU as in this run (about 880 CPU-minutes in all on this machine; a calculation outside the project, not a simulation of the runs), ends the corner runs after about 78 minutes instead of about 127, and the whole set of runs after about 111 minutes instead of 127: on this machine the runs then fill the eight cores to the end, and the whole run still does not fit signoff's 110 minutes a bench unless the machine is faster than in run AC.

Run AD, the clean-clone `.ci/run` of 43bb5fa with both changes, took 119.7 minutes and 744.8 CPU-minutes and failed. The `tdc` corner runs now ended after about 80 minutes (2271 / 2642 / 2252 CPU-s at typ / slow / fast) and nine of the ten samples ended (374 to 593 CPU-s each, with run AB's figures to the last digit), but the six `dco` runs, under `nice -n 10` from the start, were still in their first deck, the `loop` runs at typ and slow in their last deck, and the `flow` run and sample 7 unfinished when signoff stopped them at 110 minutes. The `model` runs took 2853 to 2965 CPU-s each, against about 1720 in run M and 1799 for the typ run alone in run X: the same decks cost this machine, under this load, about 1.7 times run M's CPU. So on this machine that day the benches need more CPU than eight cores give in 110 minutes, and no order of the runs fits them. What is left is a faster machine or a longer limit for CI, or fewer transistor evaluations in CI; `ci_time` stays in `signoff/pending`.
