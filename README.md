# kudriftclock

kudriftclock is an integer-N all-digital PLL for IHP SG13G2 that multiplies a 125 MHz reference by 30 to give the 3.75 GHz sampling clock of a high-speed ADC. A complementary LC DCO is tuned by three capacitor banks, a vernier TDC behind a phase-frequency detector measures the phase error once a reference cycle, and SystemVerilog logic at 125 MHz searches the band, acquires, calibrates its own loop gain, filters the error onto the banks and follows the die temperature. A NumPy/SciPy phase-domain model of the loop, bit-true to the logic's filter, gives the bandwidth, jitter and temperature-ramp figures from each corner's transistor measurements. The pair width of the DCO is set by channel-width optimisation: phase noise is fitted as N·√W + R/W over a width sweep, and the width takes the fitted minimum W* = (2R/N)^(2/3) unless start-up needs more ("Optimizing MOSFET Channel Width for Low Phase Noise in LC Oscillators", sections III and IV).

```
 ref 125 MHz ──►┌──────────┐ therm[19:0]       ┌──────────────────────────┐ coarse[4:0]
                │ kdc_tdc  ├─sign,done────────►│ kdc_ctrl (SV, clk_ref)   ├─acq[47:0]─┐
           ┌───►│ PFD+vern.│                   │ filter seq band drift    │ fine[6:0] │
           │    └──────────┘          APB ◄───►│ gaincal lockdet regs     ├─div_rst_n │
       div │                                   └──────────────────────────┘     │     ▼
           │ ┌─────────┐                      ┌───────────┐ outp/outn ┌─────────────┐
           └─┤ kdc_div ├◄──────── clk_div ────┤kdc_clkbuf ├◄──────────┤ kdc_dco     │◄─ ibias ─ kdc_bias
             │ ÷2 ÷3 ÷5│                      │           ├─► clk_adc │ core+banks  │
             └─────────┘                      └───────────┘  (150 fF) └──┬───────┬──┘
                                                                       kdc_coil (pi model)
```

## Results

Every figure below comes from transistor-level schematics in ngspice or from the phase-domain model with parameters that the same bench measured on those schematics at the corner. The DCO core and banks are drawn (`doc/dco_layout.md`). One figure comes from their extraction, the highest frequency in the drawn block's own configuration `signoff/kdc_dco.toml`; every other figure uses the DCO schematic, which carries wire estimates of 198 fF a side taken from the extraction. The corners are typical (tt, 1.2 V, 25 °C), slow (ss, 1.14 V, 105 °C) and fast (ff, 1.26 V, −40 °C), and the DCO rows also run at −40 °C and 105 °C at every corner. "Worst" is the worst value over the runs that the row covers, and `signoff/pending` lists each row that is not met. The Run column names the run that made the figure:

- R: the `.ci/run` of revision 12558de on a clean clone with an empty HOME (66.1 minutes, SIGNOFF OPEN, 33 of 40 items met).
- W: the `.ci/run` of revision b06ac02 on a clean clone with an empty HOME (90.2 minutes, 670 CPU-minutes, SIGNOFF FAIL only because the pending row `tdc_zero_neg_mismatch` had nothing under it any more; the row was then removed, and every other failing item was pending). The `dco`, `clkbuf`, `div` and `bias` designs did not change, and their rows below still name run R.
- X: the `model` bench with the `BANG` steps retuned to 132 and 1, on the revision that retuned them. At typ it is `signoff sim signoff/kudriftclock.toml model --corner typ` in full (30.0 minutes wall, 1799 CPU-s by the bench's `cpu_s`). At slow and fast the bench's loop-model part (`model.bench.loop_model`, the same decks) ran outside `signoff` on corner headers written as `signoff` writes them, with the DCO phase noise of run R (−115.65 and −106.37 dBc/Hz), since the width sweep does not depend on the loop, and `model.pll_figures.figures` made the figures from the measured parameters as the bench does. The `spur` row's typ figure is `signoff sim signoff/kudriftclock.toml spur --corner typ` of the same revision (−53.1 dBc), and `signoff sim signoff/kudriftclock.toml logic --corner typ` passed with 0 failures in 50 cases (155.6 CPU-s). All are from the model, with parameters measured on the schematic.
- H: the `dco` bench with its 100 ns switch hold, `signoff sim -j 1 signoff/kudriftclock.toml dco --corner typ` and `--corner fast` (one simulator at a time), and the `model` bench with the supply part, `signoff sim -j 1 signoff/kudriftclock.toml model --corner fast`, on the revision before the `BANG` retune, whose width sweep and noise parts do not depend on the loop. The open-start deck was changed after it to start as the model's decks do, so its `kick_offset_mhz` figures come from that deck run alone on run H's corner files, against run H's held mid-code window.
- T: the `tdc` bench of revision 762523b alone, `signoff sim signoff/kudriftclock.toml tdc --corner C --samples 0` at typ and fast and `--corner slow --samples 10` at slow, each in a clone of its own, sharing one 8-core machine. The converter's figures of the `model`, `loop` and `spur` rows below are still those of run R, made with the converter before the steering cell; the `.ci/run` of this revision measures them again.
- Z: the `.ci/run` of revision 94faa1e on a clean clone with an empty HOME (98.0 minutes, 718 CPU-minutes, SIGNOFF FAIL: every failing row is pending except `ramp_error`, 20.01 ps at slow (`doc/failure_model_ramp_move.md`), and the planted fault `bias_startup_gate` was not counted as caught because its slow run stopped; the bias bench was mended after it). The DCO schematic of this revision carries the 16.45 µm fixed capacitors and the 198 fF wire estimates. Its `tdc` figures equal run W's, since the converter did not change.
- D: `signoff run -j 6 signoff/kdc_dco.toml` whole, on revision ea066c9, with the deck's 20 ns switch hold since shortened to 10 ns (14.1 minutes wall, 71.4 CPU-minutes of user time, SIGNOFF OPEN): DRC, LVS and the layout fault pass, and `dco_fmax` is met on the extracted block, but open in `signoff/pending`, because the coil, the bias generator and the clock buffer on its bench are not drawn.
- K: the `.ci/run` of revision 6d1ad1b on a clean clone with an empty HOME (109.9 minutes, 812 CPU-minutes). The models configuration gave SIGNOFF FAIL for one item that is not pending, `flow_setup` at −0.179 ns: the sequencer's larger netlist moved the placement, and the path from the `preset_mode` input into the filter took a chain of 29 buffers. The preset strap is now a false path in `flow/constraint.sdc`, and the `flow` bench alone then gave setup +0.236 ns and hold +0.135 ns (`doc/flow.md`). Every other failing item was pending, and both configurations' faults were caught. The drawn configuration gave SIGNOFF OPEN. The `dco`, `tdc`, `clkbuf`, `div`, `bias`, `spur` and `loop` figures of run K equal run Z's, since those designs did not change, and the rows below name run Z for them.
- M: the `.ci/run` of revision a59a318 on a clean clone with an empty HOME (95.3 minutes, 697 CPU-minutes, exit 0). Both configurations gave SIGNOFF OPEN, every failing row is pending, and all four planted faults were caught, `fine_bank_length` among them. Every figure of the rows below equals run K's, or run Z's where a row names run Z, since no design changed; `flow` gave run G's slacks. The revisions after it change only documents, a comment of the configuration, `signoff/pending` rows without a colon and the `tdc-scan` make target with its configuration.
- AB: the `tdc` bench's ten slow mismatch samples as CI runs them, `signoff sim -j 8 signoff/kudriftclock.toml tdc --corner slow --samples 10` on revision 782ad40 (schematic, the converter of run W), each sample bisecting the sign flip, count 1 and the full scale of each side: 29 to 49 conversions and 310 to 590 CPU-s a sample, 70.7 CPU-minutes for the ten, eight side by side. The slow corner's own run, which bisects every edge as in run W, was stopped unfinished. Each sample's step and zero codes lie within the 1 ps edge tolerance of run W's.
- AC: the `.ci/run` of revision 782ad40 (the sample cut, with the `tdc` bench still under `nice -n 10`) on a clean clone with an empty HOME, stopped by hand after 81 minutes, when its `tdc` corner runs stood at about 40 of some 200 conversions and could no longer end within signoff's 110 minutes. The `model` runs had ended (2675 to 2777 CPU-s each). No figure of it is used below.
- AD: the `.ci/run` of revision 43bb5fa (the `tdc` corner runs at the loop and model runs' priority) on a clean clone with an empty HOME (119.7 minutes, 744.8 CPU-minutes, exit 2). The models configuration gave SIGNOFF FAIL: the six `dco` runs, the `loop` runs at typ and slow, the `flow` run and `tdc` sample 7 passed signoff's 110-minute bench limit and gave no value. Every other failing item is pending, the three planted faults were caught, and the drawn DCO's configuration gave SIGNOFF OPEN. Its nine ended `tdc` samples gave run AB's figures to the last digit, and its `tdc` corners ended after about 80 minutes (2271 / 2642 / 2252 CPU-s at typ / slow / fast).
- AE: the `.ci/run` of revision ab04585 (the DCO layout with the fast switch's substrate tie) on a clean clone with an empty HOME (108.1 minutes, 778.5 CPU-minutes, exit 0). Both configurations gave SIGNOFF OPEN, every failing item is pending, and the four planted faults were caught. The extracted `kdc_dco` gave `dco_fmax` 4.0596 to 4.1144 GHz over the six corner and temperature ends. The revision after it renames one number of the layout script and draws the same GDS.
- AF: the `.ci/run` of revision 36582fb (the layout of run AE, drawn by the tidied script to the same GDS) on a clean clone with an empty HOME (76.5 minutes, 548.2 CPU-minutes, exit 0), an hour after run AE on the same machine. Both configurations gave SIGNOFF OPEN with the same failing items as run AE, all pending, and every `dco_fmax` figure of run AE to the last digit; the four planted faults were caught. The same decks took 30 % less CPU time than in run AE.
- G: the `flow` bench alone, `signoff sim signoff/kudriftclock.toml flow --corner typ` on revision 6d1ad1b with the preset strap untimed in `flow/constraint.sdc` (16.6 CPU-minutes, `doc/flow.md`).
- F: the `flow` bench alone, `signoff sim signoff/kudriftclock.toml flow --corner typ` on revision 94faa1e, one core (13.6 CPU-minutes, 13.8 minutes wall). Its figures come from the routed block of the stock OpenROAD flow, with the wires extracted from the routed layout and a 5 % derate, at the kit's slow and fast corners (`doc/flow.md`).

| Figure | Specification | Worst | Where | Bench | Run | Status |
|---|---|---|---|---|---|---|
| DCO lowest frequency | ≤ 3.70 GHz | 3.46 GHz | fast, 105 °C | `dco` | Z | met |
| DCO highest frequency | ≥ 3.80 GHz | 4.25 GHz | fast, −40 °C | `dco` | Z | met |
| DCO highest frequency, drawn block extracted (`signoff/kdc_dco.toml`) | ≥ 3.80 GHz | 4.059 GHz (typ 4.114 / 4.109, slow 4.106 / 4.097, fast 4.059 / 4.075 at −40 / 105 °C) | fast, −40 °C | `dco` (`benches/dco_fmax.sp`) | K | met, open in `signoff/pending` (bench cells not drawn) |
| Coarse-band overlap | ≥ 10 % of a step | 399 % | slow, −40 °C | `dco` | Z | met |
| Start-up ratio at the design width | ≥ 2 | 2.06 | slow, −40 °C | `dco` | Z | met |
| DCO offset of a start with the filter switch open, mid code (`kick_offset_mhz`) | printed | −5.0 MHz (−1.2 at typ, 105 °C; −2.5 / +0.9 at fast, −40 / 105 °C) | typ, −40 °C | `dco` | Z | printed |
| DCO phase noise at 1 MHz: pair, tank, tail, bias, filter and supply (estimate) | ≤ −104 dBc/Hz | −114.40 dBc/Hz (−109.78 / −105.57 at typ / fast, printed) | slow, 105 °C | `model` | Z | met |
| PN(W) fit error | ≤ 1.5 dB | 4.14 dB (4.14 / 1.24 / 4.07 at typ / slow / fast) | typ | `model` | Z | missed |
| Fitted W* inside the sweep | ≥ 10 % margin | no finite W* (R = 0) | every corner | `model` | Z | missed |
| Design width against the rule | ≤ 10 % | 3.9 % | slow | `model` | Z | met |
| Loop bandwidth from the reference noise, worse of −40 and 105 °C (model) | 1.0 to 2.2 MHz | 1.71 MHz (typ 1.46 / 1.71, slow 1.40 / 1.62, fast 1.25 / 1.48 at −40 / 105 °C) | typ, 105 °C | `model` | Z | met with the schematic's tracking step; fails with the drawn block's smaller tracking step (30 % smaller at typ) with the fast transistors at −40 °C |
| Loop peaking, same runs (model) | ≤ 2 dB | 1.25 dB (typ 0.89 / 0.84, slow 0.86 / 0.79, fast 0.93 / 1.25) | fast, 105 °C | `model` | Z | met |
| Integrated jitter, 10 kHz to 100 MHz (model estimate) | ≤ 1.5 ps (1.2 stretch) | 0.47 ps (0.31 / 0.24 / 0.47) | fast | `model` | Z | met |
| Cycle slips, −40 to 105 °C at 10 °C/ms (model) | 0 | 0 | every corner | `model` | Z | met |
| Peak phase error in that ramp (model) | ≤ 20 ps | 8.01 ps (6.65 / 4.92 / 8.01) | fast | `model` | K | met (20.01 ps at slow in run Z, before the ratio calibration summed the integrator; `doc/failure_model_ramp_move.md`) |
| Lock from cold start, bias wait included (model, stretch) | ≤ 3 µs | 17.54 µs (16.60 / 17.28 / 17.54) | fast | `model` | K | missed, gates nothing (9.35 µs in run Z; the ratio calibration's waits and sums add 1024 cycles) |
| TDC step | ≤ 15 ps | 11.03 ps (8.04 / 11.03 / 6.25) | slow | `tdc` | W, Z | met |
| TDC missing codes | 0 | 0 | every corner | `tdc` | W, Z | met |
| TDC range | ≥ 80 ps | 124.8 ps | fast | `tdc` | W, Z | met |
| TDC sign errors beyond full scale | 0 | 0 | every corner | `tdc` | W, Z | met |
| TDC START/STOP skew | printed | −1.87 / −2.68 / −1.40 ps | typ / slow / fast | `tdc` | W, Z | printed |
| TDC zero code below / above the sign flip (project rows) | ≥ 0.5 step | 1.04 / 1.22 steps (1.06 / 1.24 slow, 1.12 / 1.22 fast) | typ | `tdc` | W, Z | met |
| TDC narrowest / widest code inside the range (project rows) | ≥ 0.5 / ≤ 1.5 step | 0.78 / 1.30 steps (0.78 / 1.24 typ, 0.84 / 1.24 slow, 0.82 / 1.30 fast) | every corner | `tdc` | W, Z | met |
| TDC failed conversions, thermometer and sign (project row) | 0 | 0 | every corner | `tdc` | W, Z | met |
| TDC step, 10 mismatch samples | ≤ 15 ps | 13.06 ps (sample 10) | slow | `tdc` | AB | met |
| TDC missing codes, 10 mismatch samples | 0 | 2 (sample 7; 1 in sample 3, 0 in the other eight), every code measured; CI does not measure them (`make tdc-codes`) | slow | `tdc` | W | missed |
| TDC zero codes, 10 mismatch samples (project rows) | ≥ 0.5 step | 0.56 below (sample 3, met), 0.098 above (sample 6, missed) | slow | `tdc` | AB | missed above |
| TDC narrowest / widest of all 40 codes, 10 mismatch samples (project rows) | ≥ 0.5 / ≤ 1.5 step | 0 (samples 3 and 7) / 2.17 (sample 5), every code measured; CI does not measure them (`make tdc-codes`) | slow | `tdc` | W | missed |
| TDC failed conversions, 10 mismatch samples (project row) | 0 | 0 | slow | `tdc` | W, AB | met |
| Divider maximum input frequency | ≥ 4.5 GHz | 5.2 GHz | slow | `div` | Z | met |
| ADC clock duty cycle into 150 fF, buffer on the DCO's tank | 45 to 55 % | 50.66 % (50.05 / 49.34 / 50.66) | fast | `clkbuf` | Z | met |
| ADC clock duty cycle, 10 mismatch samples (project row) | 45 to 55 % | 46.06 % (sample 5; 46.06 to 52.21) | slow | `clkbuf` | Z | met |
| ADC clock rise time, 20 to 80 % | ≤ 50 ps | 29.6 ps | slow | `clkbuf` | Z | met |
| Tail current settled within 0.6 % after the supply ramp (project row) | ≤ 1.0 µs | 0.35 µs (0.07 / 0.35 / 0.07) | slow, −40 °C | `bias` | Z | met |
| Reference spur (TDC and DCO bench, measured DCO gain) | ≤ −40 dBc | −49.4 dBc (−52.3 / −51.6 / −49.4) | fast | `spur` | Z | met |
| Lock at typical, peak error over the last 40 cycles (settling run) | ≤ 20 ps | 11.5 ps | typ | `loop` | Z | met |
| Lock at every corner, same figure | ≤ 20 ps | 11.5 / 16.7 / 14.8 ps | typ / slow / fast | `loop` | Z | met |
| Start error of the settling run | ≥ 50 ps | 65.4 / 71.4 / 61.2 ps | typ / slow / fast | `loop` | Z | met |
| Divider periods not 30 DCO cycles (transistor check) | 0 | 0 | every corner | `loop` | Z | met |
| Corrections of the wrong sign (transistor check) | 0 | 0 | every corner | `loop` | Z | met |
| Supply power in lock, clock buffer included (transistor check) | ≤ 90 mW | 7.90 mW (6.29 / 10.03 at slow / fast) | typ | `loop` | Z | met |
| Phase error at the transistor check's first compared edge | printed | 11.0 / 8.4 / 9.1 ps | typ / slow / fast | `loop` | Z | printed |
| Largest phase error of the transistor check's ten cycles | printed | 29.3 / 32.3 / 33.3 ps | typ / slow / fast | `loop` | Z | printed |
| Model against transistors on the phase step | ≤ 20 % | 7.1 / 8.7 / 2.7 % | typ / slow / fast | `loop` | Z | met |
| Logic bench failures, cases, unknown outputs | 0, ≥ 6, 0 | 0, 50, 0 | Icarus | `logic` | Z | met |
| OpenROAD flow of the logic, routed block with extracted wires: setup / hold slack, derate, route markers | ≥ 0 / ≥ 0 ns, ≥ 5 %, 0 | 0.236 / 0.135 ns, 5 %, 0 | slow / fast | `flow` | G | met (−0.179 ns setup in run K, before the preset strap was untimed) |

The model rows come from the loop model with each corner's own DCO gains, TDC transfer and heating drift (`loop_kfine_khz` −306.3 / −290.9 / −303.6 kHz, `loop_tdc_step_ps` 7.68 / 10.04 / 6.06 ps, `drift_khz_per_c` −126.1 / −94.9 / +65.7 at typ / slow / fast, from the `model` bench in run X) and the DCO phase noise of the corner, all its parts included. The tracking step measured at the other temperature ends is −280.7 and −323.9 kHz at typ (−40 and 105 °C), −253.3 kHz at slow (−40 °C) and −344.2 kHz at fast (105 °C). Gain calibration measured G0 = 0.078 / 0.055 / 0.107 and set α = 11/16, 16/16 and 8/16. The bandwidth and peaking come from the running loop with no test signal, at both temperature ends (`doc/model.md`). A 0.2 ps tone at the corner's own temperature reads 1.46 / 1.54 / 1.10 MHz, lower because even that tone adds to the jitter at the sign detector. Jitter and phase noise are estimates from simulated sensitivities and device noise. The jitter parts at fast are 0.061 ps from the TDC, 0.178 ps from the tracking bank, 0.381 ps from the DCO and 0.087 ps from the reference floor (−150 dBc/Hz, stated). The DCO's phase noise at fast holds the tail, bias and filter parts (−106.4 dBc/Hz against −111.0 for the pair alone), but not yet the supply part, which takes it to −105.65 dBc/Hz (run H). Ratio calibration leaves the phase 3.7 / 3.2 / 4.2 ps off as it ends (`ratiocal_exit_error_ps`, run K; 13.2 / 16.6 / 3.7 ps before its waits and sums), and TRACK pulls that in before the ramp starts. The cold start takes 16.6 to 17.5 µs in run K, because the sequencer's own counts, the bias wait of 128 divider edges and the ratio calibration's two waits and sums of 256 cycles each among them, add up to about 2050 to 2200 reference cycles (`doc/model.md`, `doc/failure_model_ramp_move.md`). The ratio calibration now writes 10.86 / 11.82 / 10.52 tracking steps a unit at typ / slow / fast (`ramp_ratio`, run K). The `model` bench cost 1799 CPU-s at typ in run X, of which 1062 in the width sweep, 672 in the parameter decks and 64 in the model. The four tracking-step decks at the temperature ends add about 140 CPU-s at typ and the two at slow and fast about 100 and 70, and the small-signal runs add about 32 to 48 CPU-s of Python a corner: about 7 CPU-minutes over the three corners, against the 78.7 of run W.

The settling runs entered two TDC steps of lock at cycles 39, 44 and 30 (typ, slow, fast), so the last 40 of their 90 cycles are held. No start-phase run moved the acquisition bank, because the bench now counts the loop's frequency on the oscillator's edges; with the divider's first period, which starts from a late first edge, it had read the loop up to 21 MHz high at slow and moved the bank twice (`doc/failure_loop_first_divider_period.md`). The model follows the settling run within 6.1 / 7.9 / 7.0 % of the step. It drops the reading of the first compared edge, as the logic does after the divider's release, and reads the converter through its measured transfer. With the mean step instead, the model had settled faster than the transistor converter allows, because that converter's first code is two to four steps wide (21.5 / 30.1 / 15.2 % in an earlier run, `doc/failure_model_loop_tdc_transfer.md`).

The transistor check runs at the predicted codes and drifts by 1.7 to 3.6 ps a cycle. Counted on its own divider input, its oscillator runs 1.0 / 0.8 / 1.7 MHz above the frequency that the start-phase run and the measured tracking step predict (3.75093, 3.75083 and 3.75168 GHz against 3.74991, 3.74986 and 3.74999). The logic moves the tracking code the right way within the ten cycles (71 to 73 at fast), and every count and sign is right, but the cause of that offset is not separated yet. In run R the fast check stopped once with "Timestep too small" at 58.8 ns and was solved again at 2.5 ps (`careful = 2`), and run S, the `.ci/run` of 47173f3 (67.3 minutes, every figure equal to run R's), stopped at the same time, so the stop belongs to this deck and is not chance; the typ and slow checks ran at the first level (the shunt and 3 ps). The transistor deck cost 11.0 to 13.0 CPU-s per simulated ns, with the machine shared by the other runs.

The tracking bank's step is 0.24 to 0.41 MHz over corners and temperatures, not the 120 kHz of the plan, because one minimum `rfmode=1` MOS capacitor of the kit already changes by 0.33 fF differentially. The loop bench and gain calibration set the gains from the measured step, and in lock the sigma-delta dither of the tracking code gives the fine resolution (`doc/logic.md`).

## The DCO's phase noise by source

The `model` bench prints the DCO's phase noise at 1 MHz as the sum of its parts at the design width, each as a figure. The pair and the tank come from the width sweep (impulse sensitivity and `.noise` of each pair device). The tail, bias and filter parts come from `.noise` of `kdc_bias` and the tail cell with the tail held at its mean voltage in oscillation, times the tail pushing that two 12 ns transients measure at ±5 % tail current. The tail at 2f0 is the variance of the tail node's impulse sensitivity (twelve charge kicks) times the tail's noise at 7.5 GHz. The supply part is the supply pushing, which a third 12 ns transient measures with `vdd` 10 mV higher, times the noise that the DCO's supply must meet.

The DCO's supply must hold its noise to 10 nV/√Hz at 1 MHz (`SUPPLY_NOISE` in `model/tail_noise.py`, printed as `supply_noise_nv`). This is a requirement on the on-chip regulator that feeds the DCO, which is not part of this design. The level was chosen as one that a regulator for the DCO alone can be designed to, and it is half of the 20 nV/√Hz that would take the fast corner to the limit of `dco_pn`.

All the parts are estimates from simulated sensitivities and device noise, on the schematic. The parts and the whole are run Z's. The tail current, pushing, noise current and filter rows below them are run R's at typ and slow and run H's at fast. `doc/noise_sources.png` is redrawn from run Z.

| Part at 1 MHz (dBc/Hz) | typ | slow | fast |
|---|---|---|---|
| pair (`pn_pair_1mhz_dbc`) | −114.76 | −118.55 | −110.93 |
| tank loss (`pn_tank_1mhz_dbc`) | −124.91 | −122.90 | −126.18 |
| tail device, mirror diode and filter switch through the pushing (`pn_tail_1mhz_dbc`) | −117.07 | −123.80 | −113.05 |
| tail node at 2f0 (`pn_tail2f0_1mhz_dbc`) | −129.49 | −131.69 | −127.56 |
| bias generator (`pn_bias_1mhz_dbc`) | −122.98 | −130.57 | −117.44 |
| filter resistor (`pn_filter_1mhz_dbc`) | −116.16 | −124.13 | −110.70 |
| supply at the required density (`pn_supply_1mhz_dbc`) | −117.30 | −121.17 | −113.99 |
| whole (`pn_1mhz_dbc`) | −109.78 | −114.40 | −105.57 |
| tail current (mA) | 2.50 | 1.97 | 3.41 |
| tail pushing (MHz/mA) | −49.1 | −23.8 | −66.0 |
| tail noise current at 1 MHz (pA/√Hz) | 63.8 | 53.1 | 82.2 |
| supply pushing (`supply_push_mhz_per_v`, MHz/V) | −191 | −131 | −288 |
| filter resistor (kΩ), its drop (mV) and the gate leakage through it (nA) | 439, 0.35, 0.80 | 456, 0.15, 0.33 | 382, 0.62, 1.63 |

`dco_pn` is judged at slow and 105 °C, where the specification binds it, and is met there by 10.4 dB with the supply part (run Z). The other corners are printed. At fast the whole is 1.6 dB inside the limit, and the filter resistor and the pair are its largest parts. The filter's part is large there because the tail carries 3.41 mA and pushes at −66 MHz/mA. Without the filter, the same mirror passed 599 pA/√Hz at slow, −100.0 dBc/Hz on its own (`doc/failure_dco_bias_noise.md`). The filter's part falls as 1/C², so a capacitor three times as large would gain about 1.6 dB in all at fast and 0.5 dB at slow, for three times the 10 pF's area; the design keeps 10 pF.

The filter (a `rhigh` resistor of about 400 kΩ and 10 pF of MIM to vdd on the tail device's gate) is shorted by a kit switch while the logic's `bias_fast` is high: from reset through WAIT, band search and acquisition. The `bias` bench ramps the supply in 1 µs through `kdc_bias`, the closed switch and the mirror, with the tail held 0.17 V below vdd, where the pair holds it at its DC point at slow, and 20 ns after the ramp 0.39 V below, where it sits in oscillation. That is the larger of the moves at slow (0.17 to 0.39 V) and fast (0.27 to 0.38 V), taken in the direction the DCO moves it, at −40 and 105 °C. The tail current stays within 0.6 % of its final value 0.07 / 0.35 / 0.07 µs after the ramp (typ / slow / fast, worst at 105 / −40 / 105 °C), and opening the switch moves it by −0.23 / −0.11 / −0.50 % (`signoff sim ... bias` at each corner of this revision, schematic). The sequencer's WAIT state counts 128 divider edges (1.02 µs) before band search, three times the slowest settling. The C bring-up (`sw/kdc_bringup.c`) relies on that count and adds no wait of its own.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus shim, xschem, Icarus Verilog, Yosys with its slang frontend, OpenROAD-flow-scripts under `$FLOW_HOME` with `openroad` and GNU `time` for the `flow` bench, Python 3 with NumPy and SciPy, and the sign-off command `signoff`. The project's sign-off is `signoff`: it runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop at the typical corner (the main job):

```
make typ
```

Run the tests (the Python and logic tests, then `signoff run` on both configurations in `signoff/`):

```
make test
```

`.ci/run` installs the Python packages, builds the netlists and the logic from source, runs `make test`, and prints `signoff/pending` last. `make test` starts up to 36 of the configuration's 48 bench runs at once (`signoff run -j 36`) and lets them share the eight cores. Beside it, at the same priority as the `loop` and `model` runs, it runs the drawn DCO's configuration (`signoff run -j 6 signoff/kdc_dco.toml`), whose log it prints when both have ended. Each run starts its simulations one after another. The `loop` and `model` runs and the `tdc` corner runs are long chains of decks, so every other bench runs under `nice -n 10`, and the `tdc` mismatch samples at nice 12, and yields the cores to them.

Run M took 95.3 minutes of wall time on 8 cores and used 697 CPU-minutes (user and system time of the whole `.ci/run`), with the drawn DCO's configuration beside the models one and the planted faults at the end (284 s, three `spur` runs among them). Run K of the same benches took 109.9 minutes and 812 CPU-minutes, so the same decks vary by about a seventh between whole runs on this machine. Each bench run prints its own `cpu_s`:

| Bench | Runs | CPU-minutes, run M | Longest run (CPU-minutes) |
|---|---|---|---|
| `tdc` | 3 corners and 10 mismatch samples | 297.1 | 28.8 |
| `loop` | 3 | 137.7 | 47.8 |
| `model` | 3 | 85.9 | 29.0 |
| `dco` | 6 | 56.7 | 10.8 |
| `spur` | 3 | 17.5 | 6.2 |
| `flow` | 1 | 14.4 | 14.4 |
| `clkbuf` | 3 corners and 10 mismatch samples | 13.6 | 1.4 |
| `div` | 3 | 8.7 | 3.6 |
| `logic` | 1 | 3.2 | 3.2 |
| `bias` | 3 | 0.4 | 0.1 |
| `dco` of `signoff/kdc_dco.toml` (extracted) | 6 | about 37 in run K (its two fast runs took 743 CPU-s alone); its deck prints no `cpu_s` | about 6.2 |

The 60 minutes that a CI run may take are missed. In CI the `tdc` bench bisects all 40 code edges of each corner, about 200 conversions a run, and only the five edges of the step and the zero codes of each mismatch sample, 29 to 49 conversions (run AB, against 132 to 208 when every sample measured every code), and its corner runs, chains of decks that must run one after another, share the loop and model runs' priority. Run AD still did not fit: it used 744.8 CPU-minutes in 119.7 minutes and stopped nine runs unfinished (the six `dco` runs, two `loop` runs, `flow` and one sample) at signoff's 110 minutes, so on this machine that day the benches need more than eight cores give in that time (`doc/failure_ci_bench_time.md`, eighth pass). Run AE, of the same benches, ended every run within the limit but still took 108.1 minutes and 778.5 CPU-minutes, and run AF, an hour later, 76.5 minutes and 548.2 CPU-minutes. The same `model` decks took 2853 to 2965 CPU-s a run in run AD against about 1720 in run M, so the machine and its load change the CPU time of a whole run by more than the cut saved. No loop check stopped in run W (`careful = 0` at every corner). The loop bench's two chains would halve its wall time with two cores, which `signoff` cannot give a bench (pending row `loop_two_cores`). The `flow` bench took 15.5 CPU-minutes in run Z (13.6 alone in run F).

The `dco` bench now holds the filter switch closed for the first 100 ns of its tuning transient, which nearly doubles its run. Run H's runs took 707 and 467 CPU-s at typ (−40 and 105 °C) and 657 and 462 CPU-s at fast, against 318 CPU-s a run on average in run W, so a whole CI run will spend about 25 CPU-minutes more on it. Run H's `model` run at fast took 1662 CPU-s.

## How the loop is signed off

The `loop` bench measures the corner's own DCO gains (coarse, acquisition and tracking steps), the TDC step and the TDC's zero on transistors, presets the banks for 3.75 GHz, and sets the proportional and integral gains from those measurements with the z-domain sizing of the plan (g = 0.056 and g_i = 6.6e-4 per reference cycle, two cycles of latency). The whole loop deck (`pll/kdc_pll.spice`) holds every analog block on transistors, kit buffers between the logic and the banks, and kit inverters on the reference and divider paths into the TDC. The logic runs in Icarus inside ngspice, in its preset mode. The TDC-step deck reads each conversion from the thermometer count and the sign alone, as the logic decodes it, and a thermometer or sign output between 0.2 and 0.8 vdd at the sample time fails the deck.

A settling run of the whole transistor deck would cost several hours a corner, which is over the 30 minutes a corner that the specification allows, so two runs stand in for it, and each figure names its run:

| Run | What is on transistors | Length | Figures |
|---|---|---|---|
| settling run | TDC, reference and divider inverters, drivers; the DCO and divider are a behavioural model (`pll/kdc_pll_behav.spice`) fitted to this corner's transistor measurements | 90 reference cycles from a phase error | `start_error_ps`, `hold_error_ps` (last 40 cycles), `hold_pp_ps`, `settled_cycle`, `agree_pct` |
| transistor check | every block: DCO, coil model, bias, clock buffer with 150 fF, divider, TDC, drivers | 10 reference cycles, started in lock | `count_errors`, `sign_errors`, `check_start_ps`, `check_error_ps` (largest phase error of its cycles), `power_mw`, `cpu_s_per_ns` |

The transistor check starts in lock. Short runs find the phase of the first compared edge and the loop's own frequency, counted on the oscillator's edges at the divider's input over the divider's first period (the first divider edge after release comes up to 45 ps late at slow, so timing that period read the frequency up to 21 MHz high, `doc/failure_loop_first_divider_period.md`). Where the tracking bank cannot reach the target, the acquisition bank is moved, the run is repeated at the new codes, and later moves take the unit from the last two measured points (a secant step), at most three times (`doc/failure_loop_acquisition_move.md`). `check_start_ps` is the phase error at the check's first compared edge. The settling run starts with the divider about 60 ps late. Phase error is the divider edge minus the reference edge at the TDC's inputs, taken at each reference edge. `agree_pct` is the largest gap between the settling run and the loop model (`model/pll_figures.step_response`) on the same phase step, with the same codes and gains and the converter's transfer measured by the bench's TDC deck, as a share of the step. The model drops the first compared edge's reading, as the logic does.

The bench runs as two chains. The settling chain measures the TDC step, runs the settling run from the short decks' preset codes and compares the model. The check chain measures the DCO gains, finds the start phase and runs the transistor check. Each chain hands its first measurement to the other (the gains to the settling run, the TDC step to the check's loop gains), and the start-phase runs leave the gains at the logic's own values, since the loop is open there. The chains run side by side with as many simulators at once as the bench has cores: the `OMP_NUM_THREADS` that `signoff` sets, at most two, or `LOOP_CORES` for a run by hand. The installed `signoff` has no `cores` setting for a bench and gives every bench one core, so in CI the two chains still share one simulator and the bench's wall time equals its CPU time (`doc/failure_loop_wall_time.md`). A chain that fails ends the other chain's simulator and fails the bench. The run prints each chain's CPU seconds (`settling_chain_cpu_s`, `check_chain_cpu_s`) and its wall time (`wall_s`). ngspice lowers `trtol` to 1 in any deck that holds an XSPICE device, so the transistor decks set `xtrtol=7`. The settling run keeps `trtol` 1, because its phase errors moved by up to 3 ps at 7 (`doc/failure_loop_bench_cost.md`). The start-phase runs step at most 4 ps. The transistor check stops now and then with "Timestep too small" at 4 ps, for a cause not found (`doc/failure_loop_check_timestep.md`), so it starts with `rshunt=1e12` and a 3 ps step. A deck that ngspice stops is solved again one level more carefully (the shunt and 3 ps, then 2.5 ps), the rest of the chain keeps that level, and the run prints the highest level of the two chains as `careful`.

## Planted faults

Each `[[fault]]` in `signoff/kudriftclock.toml` and `signoff/kdc_dco.toml` is a patch under `tests/faults/` that `signoff run` applies to a copy of the project. The row or check that it names must pass without the patch and fail with it.

| Fault | Slip | Row it must fail | Result of a hand run of the patched copy |
|---|---|---|---|
| `logic_decode_sign` | the TDC decode gives the phase error the wrong sign | `logic_bench` | 43 of the 50 logic cases failed (no lock, `BAND_FAIL` set); the seven that passed expect no lock or test the bias filter alone; 77 CPU-s |
| `bias_startup_gate` | the start-up kick device of `kdc_bias_core` takes its gate from `x` instead of `z` | `bias_settle` | 1.07 µs at typ (over 1.0 µs); at slow and −40 °C the bias never started; 0.23 µs at fast. In run Z the bench stopped at slow, and `signoff` counts a run with no value as an error, not as the row going from pass to fail, so the fault was not caught. The bench now reports a bias that never starts as unsettled for the whole 5 µs closed window, a lower bound (`signoff sim ... bias --corner slow` on the faulted copy: 5 µs, missed; on the product: 0.347 µs, met); the `.ci/run` of revision f7c2961 counted it as caught |
| `fine_bank_length` | the tracking bank's two-finger devices are 1.3 µm long instead of 0.13 µm | `ref_spur`, whose figure is the loop model's tracking pattern on the K_fine and TDC step that the `spur` bench measures on the transistors | K_fine −2092 / −1627 / −2174 kHz at typ / slow / fast, about seven times the product's; the model's gain calibration ends at its bound (`pattern_cal_fail` 1) and the pattern's worst tone is +11.7 / +8.9 / +12.2 dBc, missed at every corner without a stopped run (`signoff sim signoff/kudriftclock.toml spur --corner typ`, then `--corner slow,fast`, on a patched copy of revision 8893cbf, schematic, 308 / 330 / 361 CPU-s). The same slip with the width 3 µm instead of 0.3 µm gave K_fine −887 kHz and −42.5 dBc at typ, still met, so the length slip was taken |
| `layout_pair_drain_via` | the right half of each cross-coupled pair has no via3 from its drain bar to the `outn` trunk | `lvs` of `signoff/kdc_dco.toml` | caught in run D: the patched copy's `lvs` fails, 9 s |

The hand runs were `signoff run signoff/kudriftclock.toml --only faults` on revision 79450c1 with these entries added, stopped after the faulted runs had finished, because without a whole run beside it that command also repeats the clean run of every bench. The fault `fine_bank_length` moves a row of the model, and run M counted it as caught: in the product the `spur` row's worst tone is the model's tracking pattern, 20 to 25 dB above the strongest tone coupled through the supply at the three corners of run M, so a wrong tracking step reaches the row through the model's loop. The rows of the `model` bench itself are not used, because a fault reruns its bench at every corner, 80 to 90 CPU-minutes.

## The loop filter in lock

In lock the phase error is well below one TDC step, so the TDC reads ±½ step in most cycles and acts as a sign detector. The gain of such a reading does not follow the linear gain that calibration sets, so a ±½ reading moves the filter by fixed steps from the `BANG` register (132 and 1 in 2^-11 tracking steps on the sum and the integrator), and the tracking code is the first-order sigma-delta quantisation of the filter's sum, so that its mean follows the sum to a fraction of a step. Without both, the quantised loop model gave 7.6 MHz of bandwidth and 3.7 dB of peaking at typ with a 1 ps input (`doc/failure_model_loop_bangbang.md`).

Such a loop's bandwidth follows the `BANG` steps over the jitter at the detector, and a test tone adds to that jitter, so the `model` bench measures the loop as it runs: the cross-spectrum from the reference's own noise to the output, with the DCO's noise solved out, at −40 and 105 °C with the tracking step measured at each. The steps were retuned from 150 and 2 to centre the six corner ends in the 1.0 to 2.2 MHz window (`doc/model.md`). The bandwidth still follows the reference floor, which is stated and not measured (0.82 to 0.91 MHz at −145 dBc/Hz and 2.5 to 3.4 MHz at −160 in run X).

## How the TDC is measured

The `tdc` bench feeds the converter through kit inverters with input time differences and reads each conversion at the falling reference edge, as the capture flip-flops do. The code is sign·(count + ½), with count the number of ones among the 20 thermometer bits, as the logic decodes it, so `done` takes no part. Every code edge is then one stage's threshold on one side, and the bench bisects each of the 40 to 1 ps: the sign flip and stages 0 to 3 of both sides in a front-end deck (PFD to stage 4) that it cuts from the product netlist at run time, and stages 4 to 19 of both sides in the whole converter. A scout conversion a side at ±300.25 ps gives the first guesses from START's lead over STOP at each stage's taps, and later guesses come from the taps of the conversion nearest to the edge. Every corner measures all 40 codes. In CI each mismatch sample bisects only the five edges that its rows met in CI need: the sign flip, count 1 on each side (the zero codes) and each side's full scale (the mean step), and every conversion counts toward failed conversions. `make tdc-codes` bisects every code edge of the ten samples outside CI, for their missing codes and code widths; it is run and recorded here whenever the converter changes, and the converter has not changed since run W measured every code of every sample. The three corners also convert single points out to ±3.9 ns for the sign. The edge decks use `trtol=0.35` (`doc/failure_tdc_sim_accuracy.md`). The design of the bench and its checks against the bench before are in `doc/tdc.md`.

A conversion with a thermometer or sign output between 0.2 and 0.8 vdd at the capture edge is counted as failed (`failed_conversions`). `done_midlevel` counts the same for `done`, which no longer changes the code and is bounded by no row. The zero-code widths (`zero_neg_lsb`, `zero_pos_lsb`) run from the sign flip to each side's count-1 edge, and `narrow_code_lsb` and `wide_code_lsb` are the narrowest and widest of the 40 codes. All four are shares of the step. `make tdc-scan` converts every 1 ps input of the range (at a corner, or in the samples `SEEDS="3 7"`), `make tdc-collision` converts every 5 ps across the inputs where STOP leaves the line at the capture edge, and `make mutex` runs the front end across the sign flip from 30 ps down to 1 fs at slow, −40 °C and 105 °C, all outside CI.

The `tdc` bench ran once at the specification's crossings on revision da241f7, outside CI (`signoff sim signoff/kudriftclock.toml tdc --corner slow --at temp=-40 --samples 0` and `--corner fast --at temp=105 --at vdd=1.14 --samples 0`, schematic, corner die):

| Crossing | Step | Missing codes | Range | Sign errors | Zero codes below / above | Narrowest / widest | Failed conversions | Conversion time | CPU |
|---|---|---|---|---|---|---|---|---|---|
| slow, −40 °C | 10.68 ps | 0 | 212.1 ps | 0 | 1.07 / 1.23 | 0.80 / 1.35 | 1 of 167 (misses `tdc_failed`) | 2.83 ns | 1587 s |
| fast, 105 °C, 1.14 V | 7.97 ps | 0 | 158.4 ps | 0 | 1.05 / 1.18 | 0.81 / 1.23 | 0 (`done` mid-level once, which no longer counts) | 1.98 ns | 1262 s |

The failed conversion at slow and −40 °C is a stage sampler that had not resolved at the capture edge. Its input, +121.22 ps, lay inside the 1 ps bracket of bit 11's edge (120.99 ps), the outputs of that stage's vernier pair (`start12`, `stop12`) crossed vdd/2 16 fs apart, and `therm11` crept up to 0.69 V and back to 0.57 V before the capture edge (`doc/failure_tdc_cold_sampler.md`). A stage with cross-coupled devices four times wider converted the same crossing with no failed conversion and met every `tdc` row there and at typ, but it is not in the product until its other corners and mismatch samples have run, so the case is listed in `signoff/pending` under `crossings`.

## Crossings

Each block's bench also ran once, outside CI, where the specification's ranges cross: the slow process at −40 °C, the fast process at 105 °C and 1.14 V, and the passives of one process corner against the transistors of the other. The `tdc` runs are in the table above. The other runs were `signoff sim -j 1 signoff/kudriftclock.toml BENCH --corner slow --at temp=-40 --samples 0` and `--corner fast --at temp=105 --at vdd=1.14 --samples 0`, on revision 9c82538 (`clkbuf` on d63414b, whose bench reports a buffer that does not toggle as a figure). `signoff` cannot cross the passives (`--at cap=bcs` becomes a SPICE parameter), so the `dco` and `bias` benches ran by hand on corner headers written as `signoff` writes them (the later `loop`, `model` and `spur` runs below use `tests/cases/crossing_passives.toml` instead, which adds the same crossings as corners and serves any bench), with `mos_ss` against `res_bcs`, `cap_bcs` and the fast corner's coil (Q 12, L × 0.98) at 1.14 V, and `mos_ff` against `res_wcs`, `cap_wcs` and the slow corner's coil (Q 10, L × 1.02) at 1.26 V, at both temperature ends. All figures are from the schematic.

| Bench | Crossing | Figures | Rows |
|---|---|---|---|
| `dco` | slow, −40 °C | 3.399 to 4.397 GHz, overlap 395 %, start-up ratio 2.06, open-start offset −2.2 MHz | met |
| `dco` | fast, 105 °C, 1.14 V | 3.489 to 4.313 GHz, overlap 920 %, start-up ratio 3.99, open-start offset +0.4 MHz | met |
| `dco` | slow transistors, fast passives, −40 / 105 °C | 3.653 / 3.628 to 4.501 / 4.498 GHz, overlap 570 / 672 %, start-up ratio 2.52 / 3.13, open-start offset −9.4 / −3.6 MHz | met |
| `dco` | fast transistors, slow passives, −40 / 105 °C | 3.295 / 3.289 to 4.247 / 4.240 GHz, overlap 723 / 731 %, start-up ratio 3.71 / 2.91, open-start offset −1.8 / +0.1 MHz | met |
| `bias` | slow, −40 °C | tail 1.97 mA, settled 0.35 µs after the ramp | met |
| `bias` | fast, 105 °C, 1.14 V | tail 3.06 mA, settled 0.07 µs, step of −0.49 % when the filter opens | met |
| `bias` | slow transistors, fast passives | tail 2.83 / 2.80 mA, settled 0.07 µs | met |
| `bias` | fast transistors, slow passives | tail 2.40 / 2.31 mA, settled 0.07 µs, step of −0.59 / −0.71 % when the filter opens, back within 0.6 % after 1.9 / 2.0 µs | met |
| `div` | slow, −40 °C | fmax 5.4 GHz, ratio 30, release delay 1133 ps | met |
| `div` | fast, 105 °C, 1.14 V | fmax 7.9 GHz, ratio 30, release delay 785 ps | met |
| `clkbuf` | slow, −40 °C | duty 49.56 %, rise 26.2 ps, tank swing 0.72 V; no clock from 0.25 V a side (`low_swing_toggles` 0) | met |
| `clkbuf` | fast, 105 °C, 1.14 V | duty 50.63 %, rise 20.9 ps; 50.59 % from 0.25 V a side | met |
| `model` | slow, −40 °C | phase noise −115.50 dBc/Hz at 1 MHz, bandwidth 1.61 MHz, peaking 0.91 dB, jitter 0.21 ps, ramp error 4.20 ps with 0 slips, lock from cold start 16.37 µs | met, except `coldstart_stretch` (stretch) missed and `pn_min_inside` with no value |
| `model` | fast, 105 °C, 1.14 V | phase noise −105.63 dBc/Hz at 1 MHz, bandwidth 1.11 MHz, peaking 1.07 dB, jitter 0.46 ps, ramp error 7.45 ps with 0 slips, lock from cold start 16.84 µs | met, except `pn_fit` (3.74 dB) and `coldstart_stretch` (stretch) missed and `pn_min_inside` and `pn_width` with no value |
| `spur` | slow, −40 °C | reference spur −54.5 dBc at 7.16 MHz | met |
| `spur` | fast, 105 °C, 1.14 V | reference spur −49.6 dBc at 4.95 MHz | met |
| `loop` | slow, −40 °C | locked at cycle 26, hold error 15.6 ps, start error 72.2 ps, model within 7.6 %, 0 count and 0 sign errors, 6.31 mW, `careful` 0, transistor check started 542.9 ps from lock | met |
| `loop` | fast, 105 °C, 1.14 V | locked at cycle 25, hold error 10.9 ps, start error 64.6 ps, model within 3.4 %, 0 count and 0 sign errors, 8.16 mW, `careful` 0, transistor check started 4.7 ps off | met |
| `model` | slow transistors, fast passives, 105 °C, 1.14 V | phase noise −109.44 dBc/Hz at 1 MHz, bandwidth 0.95 / 1.15 MHz at −40 / 105 °C, peaking 1.23 dB, jitter 0.33 ps, ramp error 5.23 ps with 0 slips, lock from cold start 16.47 µs, design width 28.1 % from the rule | `loop_bw` missed (0.95 MHz at −40 °C), `pn_fit` (4.21 dB) and `coldstart_stretch` (stretch) missed, `pn_min_inside` with no value |
| `model` | fast transistors, slow passives, −40 °C, 1.26 V | phase noise −109.80 dBc/Hz at 1 MHz, bandwidth 1.91 / 1.63 MHz at −40 / 105 °C, peaking 0.92 dB, jitter 0.34 ps, ramp error 6.94 ps with 0 slips, lock from cold start 17.13 µs | met, except `pn_fit` (2.80 dB) and `coldstart_stretch` (stretch) missed and `pn_min_inside` and `pn_width` with no value |
| `spur` | slow transistors, fast passives | reference spur −55.2 dBc at 7.13 MHz, K_fine −261.7 kHz | met |
| `spur` | fast transistors, slow passives | reference spur −51.2 dBc at 16.85 MHz, K_fine −353.2 kHz | met |
| `loop` | slow transistors, fast passives | locked at cycle 23, hold error 16.9 ps, start error 71.9 ps, model within 7.5 %, 0 count and 0 sign errors, 7.26 mW, `careful` 0, transistor check started 10.2 ps off | met |
| `loop` | fast transistors, slow passives | locked at cycle 23, hold error 10.5 ps, start error 61.2 ps, model within 3.5 %, 0 count and 0 sign errors, 8.73 mW, `careful` 2 (the transistor check stopped once and was solved again), transistor check started 13.3 ps off | met |

Every row of the `tdc`, `dco`, `bias`, `div` and `clkbuf` benches holds at these crossings except `tdc_failed` at slow and −40 °C, which is listed in `signoff/pending`. Three figures have less room than at the corners. The lowest frequency of the slow transistors with the fast passives is 3.653 GHz, 47 MHz under the 3.70 GHz limit. The open-start offset there is −9.4 MHz at −40 °C, so the loop's acquisition sees a larger jump when the filter switch opens than at any corner. The clock buffer at slow and −40 °C needs more than 0.25 V a side from the tank, which gives it 0.72 V.

The `loop`, `model` and `spur` runs used the same two commands on revision 1494adc, one simulator each, in two clones. The `loop` and `spur` figures are from the schematic. The `model` figures are from the loop model with parameters that the same run measured on the schematic, and its phase noise comes from the schematic's width sweep and noise decks. The `loop` bench took 41.3 CPU-minutes at each crossing, the `model` bench 20.3 at slow and 24.8 at fast, and the `spur` bench 5.4 and 5.1.

The `loop` and `spur` rows hold at both crossings. The `model` bench misses `pn_fit` at the fast crossing with 3.74 dB, as it does at typ and fast, and meets it at slow with 1.04 dB. It gives no `pn_min_inside` at either crossing, because the fitted curve has no minimum (R = 0), as at every corner. At the fast crossing it gives no `pn_width` either, because the smallest swept width already starts with a ratio of 3.01, which puts the start-up width below the sweep. The specification binds `pn_width` at the slow corner only, where this run meets it with 2.76 %. The stretch row `coldstart_stretch` reads 16.37 µs at slow and 16.84 µs at fast (2046 and 2105 reference cycles). Run Z read 9.35 µs at the corners on an earlier revision, and the corners were not run again on this one, so these runs do not separate the crossing from the revision.

At slow and −40 °C the transistor check of the `loop` bench did not start in lock. Its first compared divider edge came 542.9 ps before the reference edge, about two oscillator periods away from the start phase that the bench predicted, where the corners in run Z started 8.4 to 11.0 ps off. Over the ten cycles the largest error was 550.9 ps, and the loop had pulled it in to 493 ps by the last cycle, with every count and sign right. The settling run at the same crossing locked at cycle 26 and held 15.6 ps. No row binds the check's phase error, and its cause is not separated. At the fast crossing the check started 4.7 ps off and stayed within 13.7 ps.

The passives of the other corner ran through `make crossings-passives` on revision 8893cbf: `tests/cases/crossing_passives.toml` adds two corners to the models configuration, the slow transistors at 1.14 V and 105 °C with the fast corner's resistors, capacitors and coil (`ss_bcs`), and the fast transistors at 1.26 V and −40 °C with the slow corner's (`ff_wcs`), and `signoff sim` ran the `loop`, `model` and `spur` benches at both, six runs side by side beside other work. The `loop` runs took 45.1 and 65.9 CPU-minutes, the `model` runs 26.6 and 23.8 and the `spur` runs 6.3 and 5.7. The `loop` and `spur` figures are from the schematic, and the `model` figures from the loop model with parameters that the same run measured on the schematic.

Every `loop` and `spur` row holds there. The `model` bench misses `loop_bw` with the slow transistors and the fast passives: at −40 °C the loop runs at 0.95 MHz against the specification's 1.0 to 2.2 MHz. There the tracking step is −193.5 kHz at −40 °C (−233.6 kHz at 105 °C), against −253 to −344 kHz at the corners' temperature ends, so the bank gives the loop less gain than at any corner. The same bench gives 1.91 MHz with the fast transistors and the slow passives, so the fixed bang steps cannot be moved to take both crossings with margin. The in-lock gain servo of `doc/gain_servo.md` holds the loop's gain near zero to a target instead. Its design has been reviewed but it is not built, and the miss is listed in `signoff/pending`. The width rule differs from the design width by 28.1 % with the fast passives, where the better coil needs less transconductance to start. The specification binds that row at the slow corner only.

## The pair width

The `model` bench sweeps the pair width with the tail mirror fed from `kdc_bias` through the filter, as every other DCO deck is: five widths from 0.55 to 1.25 times the schematic's, one after another at 50 time steps a cycle, each retuned to 3.75 GHz with the DCO's own banks and loaded by the real clock buffer. The bias generator's current does not depend on the pair width, so the sweep holds the tail reference constant, which is the reference paper's condition ("Optimizing MOSFET Channel Width for Low Phase Noise in LC Oscillators", section III), while the tail current itself follows the bias generator over the corners. The bank bits are static in this sweep, so bench sources hold them. The phase noise of each point at 1 MHz is estimated from 20 charge kicks of 100 fC in one transient (the impulse sensitivity of the tank nodes) and from `.noise` of each pair device at 16 bias points of the cycle, combined with the equivalent noise current (a+b)/2 of the complementary pair (same paper, section IV). These are estimates from simulated sensitivities and device noise, since ngspice has no periodic noise analysis. N and R of PN(W) = N·√W + R/W are fitted by least squares in linear units.

Slow corner (ss, 1.14 V, 105 °C), schematic, from the `model` bench at slow in run R:

| NMOS width (µm) | 96.8 | 123.2 | 149.6 | 176 | 220 |
|---|---|---|---|---|---|
| pair phase noise (dBc/Hz) | −121.20 | −120.52 | −119.63 | −118.71 | −117.12 |
| white part (dBc/Hz) | −121.31 | −120.88 | −120.32 | −119.66 | −118.39 |
| flicker part (dBc/Hz) | −137.27 | −131.53 | −127.92 | −125.79 | −123.05 |
| tank loss (dBc/Hz) | −122.69 | −122.81 | −122.92 | −122.90 | −122.68 |
| start-up ratio at −40 °C | 1.32 | 1.57 | 1.81 | 2.03 | 2.36 |
| start-up ratio at 105 °C | 1.69 | 1.93 | 2.16 | 2.34 | 2.61 |

The fit gives N = 1.01e-13 per √µm and R = 0, with a largest error of 1.17 dB, so `pn_fit` is met at slow; at typ and fast the errors are 4.04 and 4.23 dB, again with R = 0. The simulated flicker upconversion passes through a null below the sweep and rises with width instead of falling as R/W, and the white part rises faster than √W, so the fitted curve has no W* at any corner. Sweeps to the start-up limit put the null at about 79 µm at slow and 60 µm at typ, where the start-up ratio is 1.1 to 1.9. Three design attempts at the optimum were simulated and recorded, each at slow, typ and fast (`doc/failure_model_width_fit.md`): the coil's inductance against the tail current (an impedance scaling that moves both widths by the same factor), a 5.4 pF tail capacitor that holds the tail at 2f0 (fit 1.49 / 2.92 / 4.73 dB, 0.8 dB of phase noise at slow), and the P/N ratio and the channel length (ratio 1.5: 1.63 / 3.96 / 4.71 dB). In every one the spans that put W* inside the sweep lie below the width that starts with a ratio of 2 at the cold end of the slow corner, so `pn_fit` and `pn_min_inside` stay pending with these figures.

The width therefore follows the start-up rule: the smallest width whose negative conductance is at least twice the tank loss at every corner. With `kdc_bias` in the sweep that width is 171.9 µm, set by the cold end of the slow corner. The schematic uses 176 µm NMOS (44 fingers) and 352 µm PMOS at 0.13 µm, which gives a start-up ratio of 2.06 on the `dco` bench at slow and −40 °C and lies 2.4 % above the rule's width. The design keeps the 0.6 pF tail capacitor, since the larger one would move no row.

## Blocks

| Block | Folder | Contents |
|---|---|---|
| `kdc_coil` | `dco/` | pi model of the 1 nH coil, Q and inductance from the corner's `coil_q` and `coil_l_scale` |
| `kdc_dco` | `dco/` | NMOS and PMOS cross-coupled pairs, PMOS tail mirror with an RC filter on its gate (about 400 kΩ and 10 pF, bypassed by a kit switch while `bias_fast` is high), 5-bit MIM coarse bank, 48-unit acquisition bank, 7-bit tracking bank |
| `kdc_bias` | `bias/` | reference current from a kit resistor, start-up, output mirror into the DCO's tail diode (1.97 to 3.41 mA in the tail over the corners) |
| `kdc_clkbuf` | `clkbuf/` | AC-coupled self-biased input stage on both tank nodes, tapered chain into 150 fF at `clk_adc`, a separate tap for the divider |
| `kdc_div` | `div/` | TSPC ÷2, TSPC ÷3 and a static ÷5 of kit cells, all with reset |
| `kdc_tdc` | `tdc/` | PFD of kit flip-flops with a reset delay, a mutual-exclusion latch whose one decision holds the sign and steers the delayed edges into START and STOP through identical gates, 20 vernier stages of 24 transistors whose precharged latches hold their decisions until a precharge after the capture edge, done latch for status; the PFD's reset waits for the mutex's grant (`doc/tdc.md`) |
| `kdc_ctrl` | `rtl/` | capture on the falling reference edge, retiming, mid-rise decode of the thermometer alone, PI filter with fixed half-step steps and a sigma-delta tracking code, start-up sequencer with a bias wait, the filter switch and the `DCO_DEAD` and `SETTLE_FAIL` flags, band search, acquisition, gain and ratio calibration, drift tracking, lock and loss-of-lock detection, APB registers (`doc/logic.md`) |

Leaf cells are xschem schematics, netlisted by `make netlists` into `build/xschem/`. Block tops and the loop level (`pll/kdc_pll.spice`) are hand-written SPICE. The loop logic runs inside ngspice through `d_cosim` with Icarus (`pll/kdc_cosim.sv`), in the logic's preset mode. The register map is one table, `regs/kdc_regs.csv`, from which `make regs` (`regs/gen_regs.tcl`) generates `rtl/kdc_regs_pkg.sv`, `sw/kdc_regs.h` and `model/kdc_regs.py`. The phase-domain model is `model/plant.py` (DCO, divider and TDC) and `model/pll_model.py` (the loop with the logic's arithmetic), described in `doc/model.md`.

## Documents

- `doc/datasheet.md` is the datasheet for users of the PLL: pins, registers, operating conditions, results, bring-up and known limitations.
- `doc/design_review.rst` lists the faults found in the plan, in the built loop and in the filtered bias, their fixes and the runs that cover them.
- `doc/gain_servo.md` is the reviewed design of an in-lock gain servo that would hold the bandwidth against the detector's noise, K_fine and a weak converter. It is not built.
- `doc/dco_layout.md` describes the DCO's layout (`make dco-layout`, `make dco-drc`), its extraction and the extracted block's frequencies against the schematic's, with `doc/kdc_dco_layout.png`.
- `doc/tdc.md` describes the converter, its bench and the sampler's resolution near balance (`make sampler`).
- `doc/logic.md` describes the logic's ports, states, filter and registers, and `doc/model.md` the loop model, its equations and the spur bench.
- `doc/failure_*.md` keeps each design failure met on the way, with its cause and fix.
- `signoff/pending` lists every row that is not met and every part that is not built yet.
- `make plots RUN=<folder of a signoff run>` draws `doc/lock_typ.png` (phase error of the two loop runs at the typical corner), `doc/noise_width_slow.png` (phase noise of each swept width by source, slow corner), `doc/noise_sources.png` (the DCO's phase noise at 1 MHz by source at each corner) and `doc/tuning.png` (the coarse bands' frequency range at each corner and temperature). The committed plots come from run Z; the phase-noise plots are estimates.
