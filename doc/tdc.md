# The TDC

The converter measures the time between the reference and divider edges once a reference cycle. A phase-frequency detector of two kit flip-flops gives `up` and `dn`. A mutual-exclusion latch on `up` and `dn` decides which came first, and that one decision gives the sign and steers both edges: after a delay that outlasts the decision, the earlier edge leaves the steering cell as START and the later one as STOP, each through the same gates. Both run into 20 vernier stages. Each stage delays START by two inverters with a gate load on their middle node and STOP by two inverters without it, so STOP gains one step on START in every stage. A latch at the end of the lines gives `done` when STOP has left the last stage. The logic reads e = sign·(count + ½) from the captured thermometer and sign alone, and `done` is only a status bit (`doc/logic.md`).

| Cell | Contents |
|---|---|
| `kdc_tdc_pfd` | two `dfrbp_1` flip-flops, `buf_16` drivers, a reset that waits for a grant (NAND3 of `up`, `dn` and the OR of `g_up` and `g_dn`) and a delay after it |
| `kdc_tdc_mutex` | NAND latch, filter and grant buffers (`g_up`, `g_dn`), sign hold latch opened by the window |
| `kdc_tdc_steer` | two delay lines of six inverters, two steering gates, START and STOP drivers |
| `kdc_tdc_stage` | the two vernier pairs and the sampler, 24 transistors |
| `kdc_tdc_pulse` | the window that holds sign and done |
| `kdc_tdc_done` | the latch at the end of the lines |
| `kdc_tdc_precharge` | `pre_n`, low from after the capture edge until the next reference edge |

## Steering

Each of `up` and `dn` passes four long-channel inverters and one short one, and then two separate drivers, one into the START gate and one into the STOP gate. The START gate is an AND-OR-INVERT of (delayed `up` and `g_up`) or (delayed `dn` and `g_dn`), and the STOP gate is the same with the data inputs exchanged. The grant is on before its data edge arrives, so the output falls with the data edge alone, and the other branch is held off by the other grant. START and STOP therefore pass identical transistors, whichever edge leads, and their difference is |Δt| plus the mismatch of the two delay lines. In both gates the pair that the `g_up` grant uses sits at the same place in the stack, so that a leading reference and a leading divider take matched paths.

The separate drivers matter. With one driver a side, a delayed edge also drove the other gate's idle input, whose load depends on whether that gate had already switched, and the later edge came out up to 7 ps slower than the earlier one (prototype decks at typ, `failure_tdc_steer_loading.md`). The START and STOP drivers are twice a line inverter, because they also drive the window cell and its matching load on `stop`; with drivers of a line inverter's size stage 0 gave about 1.2 steps instead of one.

The delay lines take about 340 ps at typ and 470 ps at slow, against 190 ps and 270 ps for the grant at a large input. Near balance the mutex takes longer by its time constant for every factor of e closer, about 45 ps at slow and 105 °C and about 100 ps at slow and −40 °C (table below). A decision that is still open when the delayed edges arrive holds both of them until it resolves, and they leave together, which reads as count 0. This reaches further from balance than a small fraction of a picosecond: at slow the delayed edges wait for the grant below about 1 ps of input at 105 °C and below about 3 ps at −40 °C (nominal die, table below; CR2 of the design review gives the same bounds over 24 mismatch seeds). Count 0 is the right answer for these inputs, as long as the grant comes before the PFD resets.

## Reset after a grant

The PFD's reset starts only when both `up` and `dn` are high and one of the two grants has come, (up·dn)·(g_up + g_dn), and then passes the same two inverters and delay cell as before, which the kit flip-flops need for a clean reset. A request is therefore never withdrawn before it is granted. With a reset on up·dn alone the PFD dropped `up` and `dn` at a fixed time after the later edge, whatever the mutex was doing. In the front-end deck of `benches/mutex.py` at slow and −40 °C with that PFD, the reset came 1.27 ns after the later edge, and for inputs from 0.1 ps below to 0.01 ps above the new design's flip the grant came at 1.17 to 1.26 ns and START and STOP reached stage 0 only 0.04 to 0.13 ns after the reset, as pulses already ending (`failure_tdc_reset_before_grant.md`). Closer to balance a runt grant could launch pulses that died in the lines, `done` stayed low and the old decode read full scale.

At a large input the grant comes about 160 ps after the later request at typ, so the reset now starts that much later. In a nine-conversion deck of the whole converter (`benches/tdc_sweep.sp` driven by hand with the bench's own deck writer, `trtol=0.35`, schematic, revision e9073bd against da64eef) `up` falls 1.19 ns after the later edge at ±30 ps and typ against 0.92 ns before, and 1.68 ns against 1.29 ns at slow. Beyond full scale (+500 ps) the grant has long been there, and the reset moves by 31 ps at typ and 44 ps at slow, from the slower NAND3. The samplers are static and the window that holds `sign` and `done` is timed from START, so nothing in the converter depends on when START and STOP fall. The `tdc` bench at typ on revision 722d7b1 (`signoff sim signoff/kudriftclock.toml tdc --corner typ --samples 0`, 231 conversions, 2201 CPU-s on a shared machine) meets every row: step 8.05 ps, no missing code, range 160.6 ps, zero codes 1.12 and 1.21 steps, narrowest and widest codes 0.84 and 1.40 steps, START/STOP skew −2.07 ps and no failed conversion, against 8.13 ps, 1.11 and 1.02, 0.83 and 1.29, and −1.36 ps in run T. The slow and fast corners and the mismatch samples were not run with the new reset. The codes of that deck are the same before and after the change at typ and at slow:

| Input (ps) | −30.25 (warm-up) | −5 | −2 | −0.5 | +0.5 | +2 | +5 | +30.25 (warm-up) | +500 |
|---|---|---|---|---|---|---|---|---|---|
| Count and sign, typ | 3, 0 | 0, 0 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 3, 1 | 20, 1 |
| Count and sign, slow | 2, 0 | 0, 0 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 2, 1 | 20, 1 |

The sign flips between −5 and −2 ps at both corners, with the mutex's offset and the input paths, and every conversion is within 0.2 vdd of a rail at the capture edge. The deck costs 80 to 88 CPU-s at typ and 69 to 73 CPU-s at slow for its nine conversions, with the machine shared.

## Mutex across the flip

`make mutex` runs `benches/mutex.py`, which drives plain ngspice decks of the front end (PFD, mutex, steering, window, precharge and three stages, with the loads of `kdc_tdc`) at slow with the corner header's `.temp` moved to −40 °C and to 105 °C, two decks at once and one thread each. It finds the sign flip by bisection to 0.1 fs and converts at 30 ps to 1 fs on either side of it. Grant, START, STOP and reset are the times after the later input edge at which the first grant crosses vdd/2, START and STOP reach 0.8 vdd at stage 0's inputs, and `up` or `dn` falls through vdd/2. The table comes from `make mutex` at revision e9073bd (schematic, nominal die):

| From the flip | Grant, −40 °C | START / STOP, −40 °C | Reset, −40 °C | Grant, 105 °C | START / STOP, 105 °C | Reset, 105 °C |
|---|---|---|---|---|---|---|
| −30 ps | 0.69 ns | 0.93 / 0.96 ns | 1.64 ns | 0.69 ns | 1.02 / 1.05 ns | 1.67 ns |
| −10 ps | 0.76 | 0.95 / 0.96 | 1.71 | 0.76 | 1.04 / 1.05 | 1.74 |
| −3 ps | 0.87 | 1.01 / 1.01 | 1.83 | 0.83 | 1.04 / 1.05 | 1.81 |
| −1 ps | 0.99 | 1.12 / 1.12 | 1.94 | 0.89 | 1.05 / 1.05 | 1.87 |
| −300 fs | 1.11 | 1.25 / 1.25 | 2.07 | 0.96 | 1.10 / 1.10 | 1.94 |
| −100 fs | 1.23 | 1.36 / 1.36 | 2.18 | 1.02 | 1.17 / 1.17 | 2.00 |
| −30 fs | 1.35 | 1.49 / 1.49 | 2.31 | 1.08 | 1.22 / 1.22 | 2.06 |
| −10 fs | 1.47 | 1.61 / 1.61 | 2.43 | 1.12 | 1.27 / 1.27 | 2.11 |
| −3 fs | 1.55 | 1.68 / 1.68 | 2.51 | 1.16 | 1.30 / 1.30 | 2.14 |
| −1 fs | 1.51 | 1.65 / 1.65 | 2.47 | 1.18 | 1.33 / 1.33 | 2.17 |
| +1 fs | 1.76 | 1.90 / 1.90 | 2.73 | 1.34 | 1.48 / 1.48 | 2.32 |
| +3 fs | 1.76 | 1.89 / 1.89 | 2.72 | 1.27 | 1.41 / 1.42 | 2.25 |
| +10 fs | 1.52 | 1.66 / 1.66 | 2.48 | 1.20 | 1.35 / 1.35 | 2.20 |
| +30 fs | 1.37 | 1.50 / 1.50 | 2.33 | 1.14 | 1.29 / 1.29 | 2.14 |
| +100 fs | 1.23 | 1.37 / 1.37 | 2.19 | 1.03 | 1.17 / 1.17 | 2.02 |
| +300 fs | 1.12 | 1.25 / 1.25 | 2.08 | 0.96 | 1.11 / 1.11 | 1.95 |
| +1 ps | 0.99 | 1.12 / 1.12 | 1.95 | 0.89 | 1.06 / 1.06 | 1.88 |
| +3 ps | 0.87 | 1.01 / 1.01 | 1.84 | 0.83 | 1.06 / 1.06 | 1.82 |
| +10 ps | 0.76 | 0.96 / 0.97 | 1.72 | 0.76 | 1.05 / 1.06 | 1.75 |
| +30 ps | 0.69 | 0.94 / 0.97 | 1.65 | 0.70 | 1.03 / 1.06 | 1.69 |

The flip lies at −3.0618 ps (div minus ref) at −40 °C and −3.1507 ps at 105 °C. In every one of the 40 conversions both START and STOP reach stage 0 before the PFD resets, at least 0.63 ns before it, and stage 0 and the sign are within 0.2 vdd of a rail at the capture edge. Stage 0 reads 1 at ±30 ps and 0 from ±10 ps inwards. The sign reads as its side of the flip down to ±10 fs. At +3 fs (both temperatures) and +1 fs (105 °C) it reads 0, and at −40 °C the grant time stops growing below 3 fs, so the simulator resolves the decision to a few femtoseconds and no finer, and the bisection's last rounds were not monotonic. The run took 1015 CPU-s at −40 °C and 859 CPU-s at 105 °C (76 conversions each, 11 to 13 CPU-s a conversion with `reltol=1e-4`, `trtol=0.35` and a 20 ps step limit, two decks at once on a shared machine).

## Stage sampler

Each stage has a sampler on the outputs of its own vernier pair, START tap on one side and STOP tap on the other. The sampler is two precharged nodes, `a` and `b`, which are held high while `pre_n` is low:

| Node | Pull-down while it decides | Pull-down that holds | Pull-up that holds |
|---|---|---|---|
| `a` | NMOS gated by the START tap, in series with an NMOS gated by `b` | NMOS gated by `therm`, in parallel with the tap NMOS | PMOS gated by `b` |
| `b` | NMOS gated by the STOP tap, in series with an NMOS gated by `a` | NMOS gated by `b`'s own inverter | PMOS gated by `a` |

The tap whose edge comes first starts to discharge its node, which turns off the other side's series NMOS and turns on its PMOS, so the latch regenerates and the late tap can no longer pull its node down. The two halves are the same circuit on taps of the same polarity, driven by inverters of the same size into the same load, so the sampler has no aperture offset by construction. Both tap NMOS pull their own series node down when their tap rises, whichever side has won, so the load on a tap does not depend on the decision. `therm` is `a` through a kit inverter, and `b` drives the same inverter.

The decision is static. Once a node has fallen, its hold NMOS keeps it low and the other node is held high by its PMOS, so the result no longer depends on the taps. The lines' falling edges after the PFD's reset change nothing, and the outputs hold until the precharge, which starts after the capture edge (the falling reference edge) through two of the kit's longest delay cells, past the capture flip-flops' clock-tree delay, and ends with the next rising reference edge. The precharge PMOS is stronger than the long-channel hold path, so the precharge always wins, and it resets the series nodes too, so no conversion carries into the next. At typ the precharge ends about 630 ps before the first edge reaches stage 0 (880 ps at slow).

### Resolution near balance

`make sampler` measures one stage between kit-driven lines at slow and −40 °C and at typ, with the corner headers of two `bias` runs. It bisects the input to the stage's balance to 0.1 fs, then converts at 30 ps down to 1 fs on each side of it and fits the time at which `therm` leaves the band between 0.2 and 0.8 vdd as t0 + τ·ln(1 ps/|d|). The window is the input span, on both sides together, whose `therm` is still in that band at a capture time. The capture times are 1.9 ns after the later tap edge (stage 11 in the failed conversion of the cold crossing) and 1.2 ns (stage 19 at the positive full scale). A second slow run lets the taps fall after 1.15 ns, as the lines do after the PFD's reset. The table is from the schematic, revision 90c6d43 with the bench added, run with two decks at once (33 CPU-minutes for the three runs).

| Run | τ of `therm`, START first / STOP first (ps) | Window at 1.9 ns | Window at 1.2 ns |
|---|---|---|---|
| slow, −40 °C, taps held | 159.6 / 218.5 | 0.59 fs | 21.1 fs |
| slow, −40 °C, taps falling | 157.8 / 249.8 | 0.86 fs | 21.5 fs |
| typ | 44.9 / 73.2 | 6·10⁻⁸ fs | 8·10⁻⁴ fs |
| slow, −40 °C, taps held, cross-coupled pairs four times wider | 81.7 / 103.9 | 3.5·10⁻⁴ fs | 0.37 fs |

At slow and −40 °C the latch regenerates three to four times slower than at typ, and a conversion within about 1 fs of a stage's balance still leaves `therm` between levels at the capture edge. The stage in this bench balances with its STOP tap about 54 fs ahead of its START tap, while the failed conversion of the cold crossing had its taps 16 fs apart and stayed between levels for 1.9 ns, longer than the fit allows at that distance. The difference between this bench's stage and stage 11 inside the whole converter (its edges and loads) is not separated (`doc/failure_tdc_cold_sampler.md`). With the cross-coupled NMOS at 4 µm and the PMOS at 2 µm, τ halves and the window shrinks about 1700 times. That change is not in the product yet.

## Zero region

A stage decides for START when its START tap leads its STOP tap. Stage k's taps follow k + 1 vernier pairs, so it reads 1 when |Δt| > (k + 1)·t_step, apart from the small residual of stage 0, whose inputs come from the steering drivers rather than from a stage. Count 0 is therefore read for |Δt| below about one step on each side of the sign flip, and every other code is one step wide. The zero codes follow the step over process, supply and temperature because they are set by the first vernier pair, exactly as every other code is.

The sign and the count come from the same decision. A mutex offset only moves the point at which the edges are steered the other way, and inputs between that point and true balance read count 0 with the mutex's sign, so the transfer stays monotonic across zero.

An OR and an AND of `up` and `dn` (a NOR and a NAND, as in the converter that this one replaced) cannot give the zero region. When both edges arrive together, the NOR falls through two NMOS and the NAND through a stack whose two gates are still rising, so START gains and STOP loses about 7 ps at typ against their delays at a large input. Count 1 then spans two to four steps and the zero codes shrink to a picosecond or vanish, which is what the converter before this one measured.

## Mismatch

With mismatch at slow every code is produced in nine of ten samples, but the zero codes spread from 0.16 to 2.81 steps and some codes near zero are a tenth of a step wide. An offset between START and STOP after the steering widens or narrows both zero codes, the two delay lines' mismatch moves width from one zero code to the other, and each stage's own pair and sampler set its code as for any other code. Five attempts at the spread are recorded in `failure_tdc_zero_mismatch.md`.

## Sizes and cost

The stage has 24 transistors against 25 in the sense-amplifier stage that it replaces: 10 in the two lines, 10 in the sampler and two kit inverters. The steering cell has 48 transistors and the mutex 14 and seven kit cells. A conversion costs about 4.3 CPU-s in the bench's coarse decks (`trtol=1`) and about 6.6 CPU-s in its bisection decks (`trtol=0.35`, `failure_tdc_sim_accuracy.md`), with the machine otherwise idle.

## Bench

The `tdc` bench (`benches/tdc.py`) feeds the converter through kit inverters and reads each conversion at the falling reference edge, as the capture flip-flops do. The code is sign·(count + ½), where count is the number of ones among the 20 thermometer bits, so `done` does not enter it. Every code edge is then the threshold of one stage on one side. Stage k reads one when START leads STOP at its own taps, which on the positive side happens above an input P_k and on the negative side below −N_k. The bench locates every P_k and every N_k, so each run measures all 40 codes.

The two sides pass the same lines, so N_k was first taken as P_k moved by the shift between the two count-1 edges. At slow that shift missed mid-line negative edges by up to 2.5 ps while the negative full scale still agreed with it to 1 ps (run V below), so each side's stages are now bisected on their own.

### Steps

| Step | Deck | Located |
|---|---|---|
| scout | whole converter, ±300.25 ps, all 42 line taps saved | first guesses of every threshold, the step, the collision inputs |
| front end | PFD, mutex, steering, pulse, precharge, stages 0 to 4 | sign flip, bits 0 to 3 on both sides (a sample in CI: sign flip and bit 0 on both sides) |
| lines | whole converter, all taps saved | bits 4 to 19 on both sides (a sample in CI: bit 19 on both sides) |
| sign points | whole converter, corners only | saturation and sign from the full scale out to ±3.9 ns |

Each edge is bracketed to 1 ps (`EDGE_TOLERANCE_PS`), with the bracket's middle as the edge. A round converts the next inputs of every open edge of one deck, in ascending order, after a warm-up conversion at −30.25 ps, and every conversion of a deck narrows every edge of that deck. An edge's first input is its guess. After that, START's lead over STOP at the edge's own taps in the conversion nearest to it places the edge (the input minus that lead, plus the samplers' aperture), and the next round converts 1 ps around that place. Where that misses, the bracket is widened in doubling steps and then halved. The edges and the decks use `trtol=0.35` (`failure_tdc_sim_accuracy.md`), and only the sign points and the collision scan use `trtol=1`.

The guesses come from the scout, whose conversions also count as sign points. The scout's taps alone place the later stages up to 1.4 steps too high, because a stage that has just decided loads its taps otherwise than one that decided long before, so the bench moves them by a share of the step for each stage (`PROFILE_STEPS`, from the first runs at the three corners). Only the tap lead taken near an edge, in a conversion of the edge's own side, is trusted (`failure_tdc_edge_bench.md`). Each side's guesses are moved by the offset that its own stages 1 to 3 show in the front end.

### Front-end deck

The front-end deck is cut from the `kdc_tdc` subcircuit of `$SIGNOFF_NETLIST` at run time, so it follows every change of the converter. Stages 5 to 19 and their wire loads are dropped, and stage 4 stays as the load of stage 3. Two parts are kept on purpose:

- The done cell stays in its place, with its inputs tied low. The kit draws each device's mismatch in the order of the instances, and without the done cell every later device got another draw (6.5 ps at stage 4 in a slow mismatch deck).
- Each dropped stage leaves its `pre_n` devices behind (`kdc_tdc_stage_load`, cut from the stage's own netlist). That load reaches the reference edge through the precharge cell, and without it START−STOP moved by 0.4 ps in a slow mismatch deck.

A front-end conversion costs about a third of a whole one. `make tdc-front-check` locates the front end's edges in the whole converter too. At typ (run V-check below) they agreed within the 1 ps tolerance:

| Edge | Front end (ps) | Whole converter (ps) | Apart (ps) |
|---|---|---|---|
| sign flip | −2.50 | −2.00 | −0.50 |
| negative count 1 | −10.83 | −11.45 | +0.62 |
| positive bit 0 | 6.59 | 7.09 | −0.50 |
| positive bit 1 | 16.41 | 15.91 | +0.50 |
| positive bit 2 | 25.40 | 24.90 | +0.50 |
| positive bit 3 | 33.18 | 32.68 | +0.50 |

Each side is a 1 ps bracket, so two brackets around one edge can lie up to 1 ps apart.

### Figures

| Figure | Meaning |
|---|---|
| `step_ps` | larger of the two sides' (full-scale edge − count-1 edge)/19 |
| `range_ps` | smaller of the two full-scale inputs |
| `missing_codes` | codes inside the range whose two edges' brackets overlap, so that no converted input is known to give them; a code narrower than the tolerance can count |
| `sign_errors` | conversions of the wrong sign outside the flip's bracket, and unsaturated ones beyond full scale out to 3.9 ns |
| `skew_ps` | each side's step minus its zero code, the larger in size |
| `lin_max_lsb` | largest distance of the 41 signed code edges from their straight line, in steps |
| `zero_neg_lsb`, `zero_pos_lsb` | flip to each side's count-1 edge, in steps |
| `narrow_code_lsb`, `wide_code_lsb` | narrowest and widest of the 40 codes inside the range, in steps; 0 for the narrowest when a code is missing |
| `width_codes` | codes measured, 40 in every run that prints it |
| `edge_tol_ps` | widest bracket |
| `conversion_ns` | later edge to `done` at the largest input inside the range |
| `failed_conversions` | conversions with a thermometer or sign output between 0.2 and 0.8 vdd at the capture edge |
| `done_midlevel` | the same test on `done`, a status figure that no row bounds |
| `conversions`, `shunted`, `cpu_s` | conversions simulated, whether `rshunt` was needed, CPU of the run and its simulators |

Every corner measures every code. In CI a mismatch sample bisects only the five edges that its rows met in CI need: the sign flip, count 1 on each side and each side's full scale. From them `model.tdc_measure.end_figures` gives the step, range, skew and zero codes as `edge_figures` takes them, and the sample prints no `missing_codes`, `lin_max_lsb`, `narrow_code_lsb`, `wide_code_lsb` or `width_codes`, so those sample rows stay in `signoff/pending` with the every-code figures of run W. It takes its offset and aperture for the full-scale guesses from stage 0, where the corners take them from stages 1 to 3. Every conversion of a sample counts toward `failed_conversions`. In run AB (README) the ten slow samples took 29 to 49 conversions and 310 to 590 CPU-s each, 70.7 CPU-minutes in all, and each sample's step and zero codes lay within the 1 ps edge tolerance of run W's. `make tdc-codes` (`TDC_SAMPLE_CODES=every`) bisects every code edge of the ten samples outside CI, under `tests/cases/tdc_scan.toml`, and is run whenever the converter changes. The run also writes `edges.csv` with the bracket of each code edge that it located (41 signed edges, or five), and it prints its CPU by step. `make tdc-scan` still converts every 1 ps input of the range, as a check of the edges outside CI. `make tdc-scan CORNER=slow SEEDS="3 7"` of revision 503786c (schematic) scanned the two samples with missing codes, 567 and 531 conversions and 86.6 and 81.3 CPU-minutes. Sample 3 read 39 of the 40 codes (one missing) and sample 7 read 38 (two missing), with no failed conversion, as the edge measurement of run W found. Their steps were 11.32 and 10.47 ps and their zero codes 0.62 / 1.50 and 0.67 / 1.91 steps below and above the flip, at the 1 ps tolerance of the scan. `TDC_SCAN="1 2 4 5 6 8 9 10"` on revision 8893cbf (the converter of run W) scanned sample 8 in 523 conversions and 81.9 CPU-minutes: all 40 codes, no failed conversion, step 10.0 ps, zero codes 1.8 and 1.8 steps, narrowest and widest codes 0.4 and 1.9 steps, as run W's edges give. The bench's time limit stopped the other seven in their last deck (`failure_tdc_scan_time_limit.md`), so samples 1, 2, 4, 5, 6, 9 and 10 have not been scanned.

### Runs and results

Run V is `signoff sim signoff/kudriftclock.toml tdc --corner C --samples 0` of revision 1ea56b1 at typ, slow and fast, schematic, each in a clone of its own and the three side by side on the shared 8-core machine, the slow one with `TDC_COLLISION=1` (`make tdc-collision`). Run U is the same command at slow of revision da64eef, the bench before this one. The front-end check above (run V-check) is `make tdc-front-check` of the version just before 1ea56b1, with the same front end and the lines guessed from the scout alone. No mismatch sample was run with this bench, so the sample figures still come from run T in the README.

| Figure | typ | slow | fast |
|---|---|---|---|
| `step_ps` | 8.108 | 11.04 | 6.248 |
| `range_ps` | 160.5 | 219.6 | 124.3 |
| `missing_codes` | 0 | 0 | 0 |
| `sign_errors` | 0 | 0 | 0 |
| `skew_ps` | −0.98 | −2.29 | −0.92 |
| `lin_max_lsb` | 0.45 | 0.40 | 0.52 |
| `zero_neg_lsb` / `zero_pos_lsb` | 1.03 / 1.12 | 1.03 / 1.21 | 1.14 / 1.15 |
| `narrow_code_lsb` / `wide_code_lsb` | 0.83 / 1.28 | 0.81 / 1.21 | 0.75 / 1.19 |
| `conversion_ns` | 2.13 | 2.98 | 1.54 |
| `failed_conversions` / `done_midlevel` | 0 / 0 | 0 / 9 | 0 / 0 |
| negative full scale against the shift of count 1 | +1.00 ps | +1.00 ps | 0.00 ps |
| conversions | 101 | 117 (188 with the collision scan) | 95 |
| `cpu_s` | 808.7 | 881 (1376.2 with the collision scan) | 798.3 |

CPU by step in run V, in CPU-s (conversions):

| Step | typ | slow | fast |
|---|---|---|---|
| scout | 27.8 (3) | 26.2 (3) | 27.9 (3) |
| front end | 81.1 (23) | 79.3 (26) | 74.6 (20) |
| lines | 488.1 (46) | 582.6 (59) | 476.9 (43) |
| sign points | 211.3 (29) | 193.4 (29) | 218.5 (29) |
| collision scan | | 494.4 (71) | |

A mismatch sample makes the scout, front end and lines alone, about 690 CPU-s at slow on this load. Three corners and ten samples would then take about 157 CPU-minutes of a whole CI run, against 296 in the clean-clone CI run of da64eef, and the 100 CPU-minutes that CI allows the bench are not met. A whole-converter conversion at `trtol=0.35` cost 8 to 11 CPU-s in these runs, and bracketing 16 stages and the full scale to 1 ps needs at least two conversions each; the lines took 2.5 to 3.3 at the three corners. Run U took 1773.5 CPU-s for 230 conversions at slow.

### The capture collision

STOP leaves the line 2.744 ns and `done` rises 2.970 ns after the divider edge at slow (run V scout), so they reach the capture edge for inputs of about 1260 and 1033 ps. Run V converted every 5 ps from 975.25 to 1320.25 ps at slow (`trtol=1`). Every one of the 71 conversions read count 20 and a positive sign, and no thermometer or sign output lay between 0.2 and 0.8 vdd at the capture edge. `done` was mid-level in 8 of them and at one sign point, which no longer fails a conversion.

### Against the bench before

Run V's 41 signed code edges at slow lie within 1 ps of run U's in 24 cases, and between 1 and 6.3 ps apart in 17. A whole-converter deck of fresh conversions at slow (`trtol=0.35`, one warm-up, hand-run with this bench's deck writer) settles the positive side in favour of run V:

| Edge | Run U (ps) | Run V (ps) | Fresh conversions |
|---|---|---|---|
| count 1 | 7.50 | 9.88 | count 0 at 7.25, 8.25 and 9.25 ps, count 1 at 10.25 ps |
| count 4 | 48.50 | 45.68 | count 4 from 46.25 ps, three at 45.25 ps |
| count 17 | 184.50 | 182.74 | count 17 at 183.25 ps |
| count 18 | 200.50 | 194.20 | count 18 from 194.25 to 201.25 ps, count 17 at 193.25 ps |

On the negative side the same deck read count 9 at −98.25 ps and count 6 at −79.25 ps and 7 at −80.25 ps, so there run U's edges (−98.5 and −79.5 ps) are right and run V's (−100.8 and −82.0 ps) lie 2.3 and 2.5 ps too far out. Run V places the negative edges by moving the positive ones by the shift of count 1, and that shift is not constant along the line to 1 ps at slow: it holds at count 1 and at full scale (+1.00 ps), which is all the bench checks, and misses by up to 2.5 ps in mid-line. The negative side's codes in run V are therefore not measured to the 1 ps tolerance, and the bench now locates every negative stage's edge as it does the positive ones.

Run U bisected only between the points of its coarse ramp, which ran at `trtol=1`, and that ramp read count 17 at 200.25 ps and count 1 at 8.25 ps. Its edges and the figures built on them (0.54 narrowest code at slow in runs T and U) carry the coarse ramp's error, which reaches 6 ps at the end of the line at slow, well beyond the 0.7 ps that `failure_tdc_sim_accuracy.md` found near zero.
