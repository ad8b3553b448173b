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

Every figure below comes from transistor-level schematics in ngspice (no block is drawn yet) or from the phase-domain model with parameters that the same bench measured on those schematics at the corner. The corners are typical (tt, 1.2 V, 25 °C), slow (ss, 1.14 V, 105 °C) and fast (ff, 1.26 V, −40 °C), and the DCO rows also run at −40 °C and 105 °C at every corner. "Worst" is the worst value over the runs that the row covers, and `signoff/pending` lists each row that is not met. The Run column names the run that made the figure:

- O: the `.ci/run` of revision 5e77e3c on a clean clone with an empty HOME (56.3 minutes, SIGNOFF OPEN, 31 of 38 items met).

| Figure | Specification | Worst | Where | Bench | Run | Status |
|---|---|---|---|---|---|---|
| DCO lowest frequency | ≤ 3.70 GHz | 3.47 GHz | fast, −40 °C | `dco` | O | met |
| DCO highest frequency | ≥ 3.80 GHz | 4.27 GHz | fast, −40 °C | `dco` | O | met |
| Coarse-band overlap | ≥ 10 % of a step | 392 % | slow, −40 °C | `dco` | O | met |
| Start-up ratio at the design width | ≥ 2 | 2.06 | slow, −40 °C | `dco` | O | met |
| DCO phase noise at 1 MHz (estimate) | ≤ −104 dBc/Hz | −115.96 dBc/Hz | slow | `model` | O | met |
| PN(W) fit error | ≤ 1.5 dB | 3.95 dB (3.95 / 2.57 / 3.69 at typ / slow / fast) | typ | `model` | O | missed |
| Fitted W* inside the sweep | ≥ 10 % margin | no finite W* (R = 0) | every corner | `model` | O | missed |
| Design width against the rule | ≤ 10 % | 9.2 % | slow | `model` | O | met |
| Loop bandwidth, 1 ps input, quantised loop (model) | 1.0 to 2.2 MHz | 1.42 / 1.35 / 1.39 MHz | typ / slow / fast | `model` | O | met |
| Loop peaking (model) | ≤ 2 dB | 1.19 dB | slow | `model` | O | met |
| Integrated jitter, 10 kHz to 100 MHz (model estimate) | ≤ 1.5 ps (1.2 stretch) | 0.25 ps (0.24 / 0.22 / 0.25) | fast | `model` | O | met |
| Cycle slips, −40 to 105 °C at 10 °C/ms (model) | 0 | 0 | every corner | `model` | O | met |
| Peak phase error in that ramp (model) | ≤ 20 ps | 15.5 / 9.0 / 7.0 ps | typ / slow / fast | `model` | O | met |
| Lock from cold start (model, stretch) | ≤ 3 µs | 8.10 µs (7.76 / 6.83 / 8.10) | fast | `model` | O | missed, gates nothing |
| TDC step | ≤ 15 ps | 12.37 ps (8.31 / 12.37 / 6.59) | slow | `tdc` | O | met |
| TDC missing codes | 0 | 0 | every corner | `tdc` | O | met |
| TDC range | ≥ 80 ps | 127.2 ps | fast | `tdc` | O | met |
| TDC sign errors beyond full scale | 0 | 0 | every corner | `tdc` | O | met |
| TDC START/STOP skew | printed | −1.0 / +11.8 / +1.7 ps | typ / slow / fast | `tdc` | O | printed |
| TDC step, 10 mismatch samples | ≤ 15 ps | 13.33 ps (sample 3) | slow | `tdc` | O | met |
| TDC missing codes, 10 mismatch samples | 0 | 3 (in 5 of 10 samples) | slow | `tdc` | O | missed |
| Divider maximum input frequency | ≥ 4.5 GHz | 5.2 GHz | slow | `div` | O | met |
| ADC clock duty cycle into 150 fF | 45 to 55 % | 49.3 % | slow | `clkbuf` | O | met |
| ADC clock rise time, 20 to 80 % | ≤ 50 ps | 29.4 ps | slow | `clkbuf` | O | met |
| Reference spur (TDC and DCO bench, measured DCO gain) | ≤ −40 dBc | −52.1 dBc (−53.3 / −53.1 / −52.1) | fast | `spur` | O | met |
| Lock at typical, peak error over the last 40 cycles (settling run) | ≤ 20 ps | 11.6 ps | typ | `loop` | O | met |
| Lock at every corner, same figure | ≤ 20 ps | 11.6 / 6.6 / 7.1 ps | typ / slow / fast | `loop` | O | met |
| Start error of the settling run | ≥ 50 ps | 65.6 / 71.7 / 61.4 ps | typ / slow / fast | `loop` | O | met |
| Divider periods not 30 DCO cycles (transistor check) | 0 | 0 | every corner | `loop` | O | met |
| Corrections of the wrong sign (transistor check) | 0 | 0 | every corner | `loop` | O | met |
| Supply power in lock, clock buffer included (transistor check) | ≤ 90 mW | 7.82 mW | typ | `loop` | O | met |
| Phase error at the transistor check's first compared edge | printed | 11.9 / 4.8 / 8.1 ps | typ / slow / fast | `loop` | O | printed |
| Model against transistors on the phase step | ≤ 20 % | 5.4 / 8.4 / 7.3 % | typ / slow / fast | `loop` | O | met |
| Logic bench failures, cases, unknown outputs | 0, ≥ 6, 0 | 0, 32, 0 | Icarus | `logic` | O | met |
| OpenROAD flow of the logic | slack ≥ 0, no violation | not built | | `flow` | | open |

The model rows come from the loop model with each corner's own DCO gains, TDC transfer and heating drift (`loop_kfine_khz` −308.1 / −291.3 / −305.9 kHz, `loop_tdc_step_ps` 7.36 / 9.49 / 6.26 ps, `drift_khz_per_c` −142.5 / −92.6 / +34.6 at typ / slow / fast, from the `model` bench) and the DCO phase noise of the corner's width sweep. Gain calibration measured G0 = 0.067 / 0.046 / 0.089 and set α = 13/16, 20/16 and 10/16. Jitter and phase noise are estimates from simulated sensitivities and device noise. The jitter parts at fast are 0.077 ps from the TDC, 0.150 ps from the tracking bank, 0.164 ps from the DCO and 0.096 ps from the reference floor (−150 dBc/Hz, stated). Ratio calibration leaves the phase 12.6 / 28.6 / 8.9 ps off as it ends (`ratiocal_exit_error_ps`), and TRACK pulls that in before the ramp starts. At typ the ramp's peak comes from its two acquisition moves, where the measured ratio (10.6 steps a unit) is about 4 % short. The cold start takes 6.8 to 8.1 µs, because the sequencer's own counts add up to about 670 reference cycles (`doc/model.md`).

The settling runs entered two TDC steps of lock at cycles 40, 40 and 34 (typ, slow, fast), so the last 40 of their 90 cycles are held. At slow the start-phase runs moved the acquisition bank twice (codes 27, 35 and 32). The model follows the settling run within 5.4 / 8.4 / 7.3 % of the step. It drops the reading of the first compared edge, as the logic does after the divider's release, and reads the converter through its measured transfer. With the mean step instead, the model had settled faster than the transistor converter allows, because that converter's first code is two to four steps wide (21.5 / 30.1 / 15.2 % in an earlier run, `doc/failure_model_loop_tdc_transfer.md`). In run O every transistor check ran with the shunt and a 3 ps step from its start, and none stopped (`careful = 0`). The transistor deck cost 10.4 to 11.2 CPU-s per simulated ns, with the machine shared by the other runs.

The tracking bank's step is 0.24 to 0.41 MHz over corners and temperatures, not the 120 kHz of the plan, because one minimum `rfmode=1` MOS capacitor of the kit already changes by 0.33 fF differentially. The loop bench and gain calibration set the gains from the measured step, and in lock the sigma-delta dither of the tracking code gives the fine resolution (`doc/logic.md`).

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus shim, xschem, Icarus Verilog, Yosys, Python 3 with NumPy and SciPy, and the sign-off command `signoff`. The project's sign-off is `signoff`: it runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop at the typical corner (the main job):

```
make typ
```

Run the tests (the Python and logic tests, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`.ci/run` installs the Python packages, builds the netlists and the logic from source, runs `make test`, and prints `signoff/pending` last. `make test` starts all 35 bench runs of the configuration at once (`signoff run -j 36`) and lets them share the eight cores. Each run starts its simulations one after another. The `loop` and `model` runs are long chains of decks, so every other bench runs under `nice -n 10` and yields the cores to them.

Run O took 56.3 minutes of wall time on 8 cores, of which `signoff run` took 55.9, and ended SIGNOFF OPEN. Its bench runs used 440 CPU-minutes, printed by each run as `cpu_s`:

| Bench | Runs | CPU-minutes, run O | Longest run (CPU-minutes) |
|---|---|---|---|
| `tdc` | 3 corners and 10 mismatch samples | 167.4 | 16.1 |
| `loop` | 3 | 142.0 | 49.5 |
| `model` | 3 | 71.7 | 25.1 |
| `dco` | 6 | 28.3 | 5.3 |
| `spur` | 3 | 16.7 | 5.9 |
| `div` | 3 | 8.8 | 3.6 |
| `clkbuf` | 3 | 2.9 | 1.0 |
| `logic` | 1 | 2.3 | 2.3 |

The mismatch samples of `tdc` run at a lower priority than its corners. Every run ended in the last four minutes, so the machine was busy to the end, and the wall time follows the CPU time (7.9 cores on average).

The 60 minutes that a CI run may take are met, by less than four minutes, and the 30 that CI aims at are not. The same decks run 20 to 30 % slower in a whole run than alone, and the machine's own speed moves as well: one TDC deck of 13 conversions took 63 CPU-s beside seven other runs and 85 CPU-s alone about an hour later. A later run can therefore take longer. Run P, the same `.ci/run` of 037384a (which changes only the retry of a stopped loop deck, a path that neither run took), gave every figure of run O to the last digit and took 57.8 minutes and 453 CPU-minutes. Most of the time goes into evaluating the kit's PSP transistors (`doc/failure_tdc_deck_cost.md`, `doc/failure_ci_bench_time.md`).

## How the loop is signed off

The `loop` bench measures the corner's own DCO gains (coarse, acquisition and tracking steps), the TDC step and the TDC's zero on transistors, presets the banks for 3.75 GHz, and sets the proportional and integral gains from those measurements with the z-domain sizing of the plan (g = 0.056 and g_i = 6.6e-4 per reference cycle, two cycles of latency). The whole loop deck (`pll/kdc_pll.spice`) holds every analog block on transistors, kit buffers between the logic and the banks, and kit inverters on the reference and divider paths into the TDC. The logic runs in Icarus inside ngspice, in its preset mode.

A settling run of the whole transistor deck would cost several hours a corner, which is over the 30 minutes a corner that the specification allows, so two runs stand in for it, and each figure names its run:

| Run | What is on transistors | Length | Figures |
|---|---|---|---|
| settling run | TDC, reference and divider inverters, drivers; the DCO and divider are a behavioural model (`pll/kdc_pll_behav.spice`) fitted to this corner's transistor measurements | 90 reference cycles from a phase error | `start_error_ps`, `hold_error_ps` (last 40 cycles), `hold_pp_ps`, `settled_cycle`, `agree_pct` |
| transistor check | every block: DCO, coil model, bias, clock buffer with 150 fF, divider, TDC, drivers | 10 reference cycles, started in lock | `count_errors`, `sign_errors`, `power_mw`, `cpu_s_per_ns` |

The transistor check starts in lock. Short runs find the loop's own frequency from the divider's first period and the phase of the first compared edge. Where the tracking bank cannot reach the target, the acquisition bank is moved, the run is repeated at the new codes, and later moves take the unit from the last two measured points (a secant step), at most three times (`doc/failure_loop_acquisition_move.md`). `check_start_ps` is the phase error at the check's first compared edge. The settling run starts with the divider about 60 ps late. Phase error is the divider edge minus the reference edge at the TDC's inputs, taken at each reference edge. `agree_pct` is the largest gap between the settling run and the loop model (`model/pll_figures.step_response`) on the same phase step, with the same codes and gains and the converter's transfer measured by the bench's TDC deck, as a share of the step. The model drops the first compared edge's reading, as the logic does.

Every deck of the bench runs after the one before, because `signoff` gives each bench one core. ngspice lowers `trtol` to 1 in any deck that holds an XSPICE device, so the transistor decks set `xtrtol=7`. The settling run keeps `trtol` 1, because its phase errors moved by up to 3 ps at 7 (`doc/failure_loop_bench_cost.md`). The start-phase runs step at most 4 ps. The transistor check stops now and then with "Timestep too small" at 4 ps, for a cause not found, so it starts with `rshunt=1e12` and a 3 ps step. A deck that ngspice stops is solved again one level more carefully (the shunt and 3 ps, then 2.5 ps), the rest of the run keeps that level, and the run prints the level as `careful` (`doc/failure_loop_check_timestep.md`).

## The loop filter in lock

In lock the phase error is well below one TDC step, so the TDC reads ±½ step in most cycles and acts as a sign detector. The gain of such a reading does not follow the linear gain that calibration sets, so a ±½ reading moves the filter by fixed steps from the `BANG` register (150 and 2 in 2^-11 tracking steps on the sum and the integrator), and the tracking code is the first-order sigma-delta quantisation of the filter's sum, so that its mean follows the sum to a fraction of a step. Without both, the quantised loop model gave 7.6 MHz of bandwidth and 3.7 dB of peaking at typ with a 1 ps input (`doc/failure_model_loop_bangbang.md`).

## How the TDC is measured

The `tdc` bench feeds the converter through kit inverters with an ascending ramp of input time differences and reads each conversion at the falling reference edge, as the capture flip-flops do. The ramp is first simulated every 6 ps (three quarters of the step where that is more, 9 ps at slow) from beyond the negative full scale to beyond the positive one, with single points out to ±3.9 ns for the sign at the three corners. The 1 ps inputs are then simulated wherever two neighbouring points differ by two codes or more, across the sign change, and around each side's first and last code edge. Each such stretch is preceded by its lower coarse point, so that its first input follows a lower one, as on a continuous ramp. A sampler next to its threshold can follow the conversion just before, but hand-run decks at typ and slow showed no effect of the one before that (`doc/failure_tdc_deck_cost.md`). Between two neighbours that differ by at most one code, every code between them was produced. The missing codes, step, range, skew and sign errors are therefore those of a 1 ps ramp, and `tests/test_tdc_measure.py` checks this against a recorded full 1 ps ramp of an earlier stage. A single wrong conversion between two coarse points that agree would not be seen. `lin_max_lsb` takes its inner code edges from the coarse points. With an earlier stage the bench was run both ways at the typical corner on the same netlist: the full 1 ps ramp (482 conversions, 3982 CPU-s) and the filled 6 ps ramp (147 conversions, 1197 CPU-s) gave the same step, missing codes, range, sign errors, skew and conversion time.

A mismatch sample is judged on its step and missing codes alone, so it converts each stretch at 2 ps first and then each 1 ps input only in the 2 ps gaps where the code jumps by two, the sign changes or a first or last code edge lies. A code 2 ps wide or more always holds a 2 ps point. Against 1 ps stretches on the same netlist at slow, this gave the same missing codes in nine samples and steps within 0.09 ps, with 101 to 136 conversions a sample instead of 129 to 200 in the earlier run, which also held three conversions of history before each stretch and eight sign points. A reading that breaks the order of the codes between two 2 ps points is not looked for in a sample, so the corners keep every 1 ps input (`doc/failure_tdc_deck_cost.md`).

## The pair width

The `model` bench sweeps the pair width at constant tail current: five widths from 0.55 to 1.25 times the schematic's, one after another at 50 time steps a cycle, each retuned to 3.75 GHz with the DCO's own banks and loaded by the real clock buffer. The bank bits are static in this sweep, so bench sources hold them; kit buffers there moved the frequency by 0.2 MHz and the impulse sensitivity by about 1 % at one width (typical corner) and took half the time. The phase noise of each point at 1 MHz is estimated from 20 charge kicks of 100 fC in one transient (the impulse sensitivity of the tank nodes) and from `.noise` of each pair device at 16 bias points of the cycle, combined with the equivalent noise current (a+b)/2 of the complementary pair ("Optimizing MOSFET Channel Width for Low Phase Noise in LC Oscillators", section IV). These are estimates from simulated sensitivities and device noise, since ngspice has no periodic noise analysis. N and R of PN(W) = N·√W + R/W are fitted by least squares in linear units.

Slow corner (ss, 1.14 V, 105 °C), schematic, from the `model` bench at slow in run O:

| NMOS width (µm) | 96.8 | 123.2 | 149.6 | 176 | 220 |
|---|---|---|---|---|---|
| pair phase noise (dBc/Hz) | −120.82 | −119.49 | −118.09 | −116.80 | −114.80 |
| white part (dBc/Hz) | −121.10 | −120.25 | −119.29 | −118.29 | −116.49 |
| flicker part (dBc/Hz) | −132.85 | −127.39 | −124.27 | −122.17 | −119.73 |
| start-up ratio at −40 °C | 1.33 | 1.62 | 1.89 | 2.13 | 2.50 |
| start-up ratio at 105 °C | 1.76 | 2.06 | 2.34 | 2.57 | 2.91 |

The fit gives N = 1.52e-13 per √µm and R = 0, with a largest error of 2.57 dB. The simulated flicker upconversion rises with width instead of falling as R/W, and the white part rises faster than √W, so the fitted curve has its minimum below every width that starts, and W* = (2R/N)^(2/3) lies below the sweep. The sweep holds the reference's condition of constant tail current over its range, and a sweep down to the start-up limit (`make width-sweep`) put the fitted W* at 32.7 µm, below every width that oscillates (`doc/failure_model_width_fit.md`). The rule then takes the smallest width whose negative conductance is at least twice the tank loss at every corner. That width is 161.2 µm, set by the cold end of the slow corner. The schematic uses 176 µm NMOS (44 fingers) and 352 µm PMOS, which gives a start-up ratio of 2.06 on the `dco` bench at slow and −40 °C and lies 9.2 % above the rule's width. The DCO's phase noise at that width is −115.96 dBc/Hz at 1 MHz (pair and tank loss), against the specification's −104 dBc/Hz.

## Blocks

| Block | Folder | Contents |
|---|---|---|
| `kdc_coil` | `dco/` | pi model of the 1 nH coil, Q and inductance from the corner's `coil_q` and `coil_l_scale` |
| `kdc_dco` | `dco/` | NMOS and PMOS cross-coupled pairs, PMOS tail mirror with an RC filter on its gate (about 400 kΩ and 10 pF, bypassed by a kit switch while `bias_fast` is high), 5-bit MIM coarse bank, 48-unit acquisition bank, 7-bit tracking bank |
| `kdc_bias` | `bias/` | reference current from a kit resistor, start-up, output mirror into the DCO's tail diode (1.97 to 3.41 mA in the tail over the corners) |
| `kdc_clkbuf` | `clkbuf/` | AC-coupled self-biased input stage on both tank nodes, tapered chain into 150 fF at `clk_adc`, a separate tap for the divider |
| `kdc_div` | `div/` | TSPC ÷2, TSPC ÷3 and a static ÷5 of kit cells, all with reset |
| `kdc_tdc` | `tdc/` | PFD of kit flip-flops with a reset delay, START/STOP gates, 20 vernier stages of 25 transistors whose sense amplifiers hold their decisions until a precharge after the capture edge, mutual-exclusion sign latch, done latch |
| `kdc_ctrl` | `rtl/` | capture on the falling reference edge, retiming, mid-rise decode, PI filter with fixed half-step steps and a sigma-delta tracking code, start-up sequencer with a bias wait and the filter switch, band search, acquisition, gain and ratio calibration, drift tracking, lock and loss-of-lock detection, APB registers (`doc/logic.md`) |

Leaf cells are xschem schematics, netlisted by `make netlists` into `build/xschem/`. Block tops and the loop level (`pll/kdc_pll.spice`) are hand-written SPICE. The loop logic runs inside ngspice through `d_cosim` with Icarus (`pll/kdc_cosim.sv`), in the logic's preset mode. The register map is one table, `regs/kdc_regs.csv`, from which `make regs` (`regs/gen_regs.tcl`) generates `rtl/kdc_regs_pkg.sv`, `sw/kdc_regs.h` and `model/kdc_regs.py`. The phase-domain model is `model/plant.py` (DCO, divider and TDC) and `model/pll_model.py` (the loop with the logic's arithmetic), described in `doc/model.md`.

## Documents

- `doc/design_review.rst` lists the faults found in the plan, their fixes and the runs that cover them.
- `doc/logic.md` describes the logic's ports, states, filter and registers, and `doc/model.md` the loop model, its equations and the spur bench.
- `doc/failure_*.md` keeps each design failure met on the way, with its cause and fix.
- `signoff/pending` lists every row that is not met and every part that is not built yet.
- `doc/lock_typ.png` (phase error of the two loop runs at the typical corner) and `doc/noise_width_slow.png` (phase noise of each swept width by source, slow corner, estimates) are drawn by `make plots` from the folder of the last `signoff run`; the committed ones come from run O.
