# Loop: one chain set the CI run's wall time

A whole CI run must end within 60 minutes on 8 cores. The clean-clone `.ci/run` of revision da64eef took 92.8 minutes, and its wall time was one chain of decks: the fast `loop` run, 76.6 CPU-minutes, whose transistor check stopped with "Timestep too small" at 58.8 ns and was solved again at 2.5 ps (`careful = 2`).

## Where the fast run's CPU goes

The `signoff sim signoff/kudriftclock.toml loop --corner fast` run of da64eef, before this change, was stopped once its start phase was known. Its decks ran one after another:

| Deck | CPU-s | Needs |
|---|---|---|
| six oscillator decks (bank gains and presets) | 218 | nothing |
| TDC-step deck | 198 | nothing |
| start-phase run (one, no acquisition move) | 291 | the presets |
| settling run (behavioural DCO) | 881 (in the run below) | the presets, the TDC step |
| transistor check at level 1, stopped at 58.8 ns | 622 (in the run below) | the start phase, the TDC step |
| transistor check again at level 2 | 1514 (in the run below) | |

The settling run and the check do not depend on each other. The settling run's behavioural oscillator is fitted to the bank gains and starts at the short decks' preset codes, so it needs neither the start-phase runs nor their codes. The check needs the TDC step only for its loop gains, and the start-phase runs keep the loop open and leave the gains at the logic's own values, so they need no TDC step either.

## Fix

The bench runs two chains side by side, each in its own thread with its own simulator:

| Chain | Decks | Hands over |
|---|---|---|
| settling | TDC step, settling run, model comparison | the TDC step, to the check |
| check | oscillator decks, start-phase runs, transistor check | the bank gains and presets, to the settling run |

Each chain adds up its own simulators' CPU seconds (from `wait4` on each ngspice process) and prints them (`settling_chain_cpu_s`, `check_chain_cpu_s`), and the bench prints its wall time (`wall_s`) besides `cpu_s`. A chain that fails ends the other chain's simulator at once and fails the bench with its own error. The model bench calls `presets_for_target` and `tdc_transfer` as before, one deck at a time.

The bench runs as many simulators at once as it has cores: the `OMP_NUM_THREADS` that `signoff` sets for a bench, at most two, or `LOOP_CORES` in a run by hand. `signoff` sets `OMP_NUM_THREADS` from the bench's cores, but the installed version refuses a `cores` key in a `[[bench]]` entry (`signoff validate` reports "unknown setting bench[].cores") and gives every command bench one core. In CI the two chains therefore still share one simulator, and the bench's wall time equals its CPU time, until the bench can be given two cores.

## Results

The `signoff sim signoff/kudriftclock.toml loop --corner fast` run of this revision was made with `LOOP_CORES=2`, so with both chains side by side, beside other helpers' runs on the same machine. It is schematic, with every row of the bench met:

| Figure | Value |
|---|---|
| `hold_error_ps` | 12.65 |
| `start_error_ps` | 61.25 |
| `agree_pct` | 1.82 |
| `count_errors` | 0 |
| `sign_errors` | 0 |
| `power_mw` | 10.02 |
| `careful` | 2 |
| `check_start_ps`, `check_error_ps` | 11.0, 39.8 |

| Chain | CPU-s | Wall time (s) |
|---|---|---|
| settling: TDC step 274, settling run 881 | 1155 | 1161 |
| check: oscillator decks 275, start phase 298, check 622 + 1514 | 2717 | 2721 |
| the bench (`cpu_s`, `wall_s`) | 3874 | 2721 |

The bench took 45.4 minutes of wall time for 64.6 CPU-minutes, against 76.6 CPU-minutes and the same wall time in the CI run of da64eef. The check chain sets the wall time. Its transistor check stopped at 58.80 ns at level 1 again, exactly as in that CI run, and was solved at level 2 (`doc/failure_loop_check_timestep.md`), which cost 622 CPU-s. The settling chain ended after 19.4 minutes and left its core idle for the rest.

The settling run now starts at the short decks' preset codes (acquisition 22, tracking 66) instead of the codes that the start-phase search found (22 and 71). At fast it crossed zero at cycle 36, drifted on to −9.7 ps by cycle 51 and held between −11.6 and −12.6 ps from cycle 63 on, which is just over two TDC steps (12.1 ps), so `settled_cycle` reads 84 and the bench logs that it lies inside the held cycles. The model holds at −13.0 ps on the same step. The typical and slow corners were not run with this revision.
