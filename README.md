# kudriftclock

kudriftclock is an integer-N all-digital PLL for IHP SG13G2 that multiplies a 125 MHz reference by 30 to give the 3.75 GHz sampling clock of a high-speed ADC. A complementary LC DCO is tuned by three capacitor banks, a vernier TDC behind a phase-frequency detector measures the phase error once a reference cycle, and SystemVerilog logic at 125 MHz filters the error onto the banks. The pair width of the DCO is set by channel-width optimisation: phase noise is fitted as N·√W + R/W over a width sweep, and the width takes the fitted minimum W* = (2R/N)^(2/3) unless start-up needs more ("Optimizing MOSFET Channel Width for Low Phase Noise in LC Oscillators", sections III and IV).

```
 ref 125 MHz ──►┌──────────┐ therm[19:0]       ┌──────────────────────────┐ coarse[4:0]
                │ kdc_tdc  ├─sign,done────────►│ kdc_ctrl (SV, clk_ref)   ├─acq[47:0]─┐
           ┌───►│ PFD+vern.│                   │ capture, decode, PI      │ fine[6:0] │
           │    └──────────┘                   │ filter, presets          ├─div_rst_n │
       div │                                   └──────────────────────────┘     │     ▼
           │ ┌─────────┐                      ┌───────────┐ outp/outn ┌─────────────┐
           └─┤ kdc_div ├◄──────── clk_div ────┤kdc_clkbuf ├◄──────────┤ kdc_dco     │◄─ ibias ─ kdc_bias
             │ ÷2 ÷3 ÷5│                      │           ├─► clk_adc │ core+banks  │
             └─────────┘                      └───────────┘  (150 fF) └──┬───────┬──┘
                                                                       kdc_coil (pi model)
```

## Results

Every figure below comes from transistor-level schematics in ngspice (no block is drawn yet), from the `signoff run` of `.ci/run` at the typical (tt, 1.2 V, 25 °C), slow (ss, 1.14 V, 105 °C) and fast (ff, 1.26 V, −40 °C) corners. The DCO rows also run at −40 °C and 105 °C at every corner. "Worst" is the worst value over the runs that the row covers, and `signoff/pending` lists each row that is not met.

| Figure | Specification | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| DCO lowest frequency | ≤ 3.70 GHz | 3.47 GHz | fast, −40 °C | `dco` | met |
| DCO highest frequency | ≥ 3.80 GHz | 4.27 GHz | fast, −40 °C | `dco` | met |
| Coarse-band overlap | ≥ 10 % of a step | 392 % | slow, −40 °C | `dco` | met |
| Start-up ratio at the design width | ≥ 2 | 2.06 | slow, −40 °C | `dco` | met |
| DCO phase noise at 1 MHz (estimate) | ≤ −104 dBc/Hz | −115.9 dBc/Hz | slow | `model` | met |
| PN(W) fit error | ≤ 1.5 dB | 3.95 dB | typ | `model` | missed |
| Fitted W* inside the sweep | ≥ 10 % margin | no finite W* (R = 0) | every corner | `model` | missed |
| Design width against the rule | ≤ 10 % | 8.9 % | slow | `model` | met |
| TDC step | ≤ 15 ps | 13.47 ps | slow | `tdc` | met |
| TDC missing codes | 0 | 2 | slow | `tdc` | missed |
| TDC range | ≥ 80 ps | 135 ps | fast | `tdc` | met |
| TDC sign errors beyond full scale | 0 | 0 | every corner | `tdc` | met |
| TDC START/STOP skew | printed | −3.1 / +13.0 / +4.2 ps | typ / slow / fast | `tdc` | printed |
| TDC step, 10 mismatch samples | ≤ 15 ps | 14.02 ps | slow | `tdc` | met |
| TDC missing codes, 10 mismatch samples | 0 | 3 (in 6 of 10 samples) | slow | `tdc` | missed |
| Divider maximum input frequency | ≥ 4.5 GHz | 5.2 GHz | slow | `div` | met |
| ADC clock duty cycle into 150 fF | 45 to 55 % | 49.3 % | slow | `clkbuf` | met |
| ADC clock rise time, 20 to 80 % | ≤ 50 ps | 29.4 ps | slow | `clkbuf` | met |
| Lock at typical, peak error over the last 40 cycles (settling run) | ≤ 20 ps | 12.2 ps | typ | `loop` | met |
| Lock at every corner, same figure | ≤ 20 ps | 12.2 ps / 3584 ps / 2.0 ps | typ / slow / fast | `loop` | missed at slow |
| Start error of the settling run | ≥ 50 ps | 65.2 ps / 116.7 ps / 61.5 ps | typ / slow / fast | `loop` | met |
| Divider periods not 30 DCO cycles (transistor check) | 0 | 0 | every corner | `loop` | met |
| Corrections of the wrong sign (transistor check) | 0 | 0 | every corner | `loop` | met |
| Supply power in lock, clock buffer included (transistor check) | ≤ 90 mW | 7.8 mW | typ | `loop` | met |
| Phase error at the transistor check's first compared edge | printed | 4.1 ps / 0.07 ps / 2.2 ps | typ / slow / fast | `loop` | printed |
| Model against transistors on a phase step | ≤ 20 % | not built | | `loop` | open |

Every figure in the table comes from the `.ci/run` of this revision. At the slow corner the loop's own frequency at the preset codes is 31 MHz above the short decks', so the bench moves the acquisition bank. It then measures the start phase and frequency again at the new codes, and these show the move landed 21 MHz low (3.72884 GHz), beyond the tracking bank. The transistor check started 0.07 ps from lock and drifted to 492 ps within its ten cycles. Its count and sign figures are still 0 and 0. The settling run, fitted to the measured frequency, slipped cycles (3584 ps), so `lock` is missed at slow. The cause and the planned fix (a secant correction of the acquisition code, measured again) are in `doc/failure_loop_acquisition_move.md`. An earlier run that took the predicted frequency as the fitted one held lock at slow, because the prediction hid the error. Typ and fast need no acquisition move.

The tracking bank's step is 0.24 to 0.41 MHz over corners and temperatures, not the 120 kHz of the plan, because one minimum `rfmode=1` MOS capacitor of the kit already changes by 0.33 fF differentially. The loop bench sets its gains from the measured step, so the loop's bandwidth does not depend on it, but the tracking quantisation is about three times the plan's. The loop's bandwidth, peaking, jitter and temperature ramp are not judged yet, because the phase-domain model is not built, and neither the logic bench nor the flow exists yet.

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

`.ci/run` installs the Python packages, builds the netlists and the logic from source, runs `make test`, and prints `signoff/pending` last. On 8 cores the run of this revision took 111 minutes (708 CPU-minutes), against the plan's 45 minutes, because ngspice ran about four times slower than when the plan's budget was measured (`doc/failure_ci_bench_time.md`; a pure Python loop of 10^7 additions took 1.05 CPU-seconds on that machine, as a yardstick). Each TDC run cost 20 to 27 CPU-minutes (147 to 193 conversions at about 8 CPU-seconds each), each width sweep about 20, and each loop run 64 to 70 minutes of wall time, of which the settling run alone took 45 CPU-minutes at typ. The loop runs start last, after the TDC runs, so they set the end of the run.

## How the loop is signed off

The `loop` bench measures the corner's own DCO gains (coarse, acquisition and tracking steps) and TDC step on transistors, presets the banks for 3.75 GHz, and sets the proportional and integral gains from those measurements with the z-domain sizing of the plan (g = 0.056 and g_i = 6.6e-4 per reference cycle, two cycles of latency). The whole loop deck (`pll/kdc_pll.spice`) holds every analog block on transistors, kit buffers between the logic and the banks, and kit inverters on the reference and divider paths into the TDC. The logic runs in Icarus inside ngspice.

The whole transistor deck costs 18.9 CPU-seconds per simulated nanosecond at the typical corner (measured by the transistor check of this revision's `.ci/run`; an earlier session measured 4.3), so a settling run of 160 reference cycles on transistors would take about seven hours. That is over the 30 minutes a corner that the specification allows, so two runs stand in for it, and each figure names its run:

| Run | What is on transistors | Length | Figures |
|---|---|---|---|
| transistor check | every block: DCO, coil model, bias, clock buffer with 150 fF, divider, TDC, drivers | 10 reference cycles, started in lock | `count_errors`, `sign_errors`, `power_mw`, `cpu_s_per_ns` |
| settling run | TDC, reference and divider inverters, drivers; the DCO and divider are a behavioural model (`pll/kdc_pll_behav.spice`) fitted to this corner's transistor measurements | 160 reference cycles from a phase error | `start_error_ps`, `hold_error_ps`, `hold_pp_ps` |

The transistor check starts in lock: a first short run finds the loop's own frequency from the divider's first period and the phase of the first compared edge, the tracking code is corrected, and the reference edges are moved by that phase. Where the correction needs the acquisition bank, a second short run measures the phase and frequency again at the new codes, since a prediction missed by hundreds of picoseconds there. `check_start_ps` is the phase error at the check's first compared edge. The check and the settling run are independent and run side by side. The settling run starts with the divider about 60 ps late. Phase error is the divider edge minus the reference edge at the TDC's inputs, taken at each reference edge.

## How the TDC is measured

The `tdc` bench feeds the converter through kit inverters with an ascending ramp of input time differences and reads each conversion at the falling reference edge, as the capture flip-flops do. The ramp is first simulated every 6 ps from beyond the negative full scale to beyond the positive one, with single points out to ±3.9 ns for the sign. The 1 ps inputs are then simulated wherever two neighbouring points differ by two codes or more, across the sign change, and around each side's first and last code edge. Each such stretch is preceded by a clearly lower input and the two 1 ps inputs before it, so that the samplers carry the history of a continuous 1 ps ramp. Between two neighbours that differ by at most one code, every code between them was produced. The missing codes, step, range, skew and sign errors are therefore those of a 1 ps ramp, and `tests/test_tdc_measure.py` checks this against a recorded full 1 ps ramp. A single wrong conversion between two 6 ps points that agree would not be seen. `lin_max_lsb` takes its inner code edges from the 6 ps points. At the typical corner the bench was run both ways on the same netlist, outside `signoff` with its header: the full 1 ps ramp (482 conversions, 3982 CPU-s) and the filled 6 ps ramp (147 conversions, 1197 CPU-s) gave the same step (9.057 ps), missing codes (0), range (179.5 ps), sign errors (0), skew (−3.124 ps) and conversion time (1.975 ns); `lin_max_lsb` was 1.91 LSB from the full ramp and 2.41 LSB from the filled one.

## The pair width

The `model` bench sweeps the pair width at constant tail current: five widths from 0.55 to 1.25 times the schematic's, each retuned to 3.75 GHz with the DCO's own banks and loaded by the real clock buffer. The bank bits are static in this sweep, so bench sources hold them; kit buffers there moved the frequency by 0.2 MHz and the impulse sensitivity by about 1 % at one width (typical corner) and took half the time. The phase noise of each point at 1 MHz is estimated from 20 charge kicks of 100 fC in one transient (the impulse sensitivity of the tank nodes) and from `.noise` of each pair device at 16 bias points of the cycle, combined with the equivalent noise current (a+b)/2 of the complementary pair ("Optimizing MOSFET Channel Width for Low Phase Noise in LC Oscillators", section IV). These are estimates from simulated sensitivities and device noise, since ngspice has no periodic noise analysis. N and R of PN(W) = N·√W + R/W are fitted by least squares in linear units.

Slow corner (ss, 1.14 V, 105 °C), schematic, from the `model` bench at slow in the `.ci/run` of this revision:

| NMOS width (µm) | 96.8 | 123.2 | 149.6 | 176 | 220 |
|---|---|---|---|---|---|
| pair phase noise (dBc/Hz) | −120.60 | −119.50 | −118.11 | −116.76 | −114.85 |
| white part (dBc/Hz) | −121.03 | −120.27 | −119.30 | −118.26 | −116.54 |
| flicker part (dBc/Hz) | −130.90 | −127.38 | −124.30 | −122.11 | −119.77 |
| start-up ratio at −40 °C | 1.35 | 1.62 | 1.88 | 2.13 | 2.49 |
| start-up ratio at 105 °C | 1.78 | 2.06 | 2.33 | 2.57 | 2.90 |

The fit gives N = 1.52e-13 per √µm and R = 0, with a largest error of 2.35 dB. In this design the flicker upconversion rises with width instead of falling as R/W, so the fitted curve has its minimum below every width that starts, and W* = (2R/N)^(2/3) lies below the sweep (`doc/failure_model_width_fit.md` records the sweeps that were tried). The rule then takes the smallest width whose negative conductance is at least twice the tank loss at every corner. That width is 161.7 µm, set by the cold end of the slow corner. The schematic uses 176 µm NMOS (44 fingers) and 352 µm PMOS, which gives a start-up ratio of 2.06 on the `dco` bench at slow and −40 °C and lies 8.9 % above the rule's width. The DCO's phase noise at that width is −115.9 dBc/Hz at 1 MHz (pair and tank loss), against the specification's −104 dBc/Hz.

## Blocks

| Block | Folder | Contents |
|---|---|---|
| `kdc_coil` | `dco/` | pi model of the 1 nH coil, Q and inductance from the corner's `coil_q` and `coil_l_scale` |
| `kdc_dco` | `dco/` | NMOS and PMOS cross-coupled pairs, PMOS tail mirror, 5-bit MIM coarse bank, 48-unit acquisition bank, 7-bit tracking bank |
| `kdc_bias` | `bias/` | reference current from a kit resistor, start-up, output mirror into the DCO's tail diode |
| `kdc_clkbuf` | `clkbuf/` | AC-coupled self-biased input stage on both tank nodes, tapered chain into 150 fF at `clk_adc`, a separate tap for the divider |
| `kdc_div` | `div/` | TSPC ÷2, TSPC ÷3 and a static ÷5 of kit cells, all with reset |
| `kdc_tdc` | `tdc/` | PFD of kit flip-flops with a reset delay, START/STOP gates, 20 vernier stages, mutual-exclusion sign latch, done latch |
| `kdc_ctrl` | `rtl/` | capture on the falling reference edge, retiming, mid-rise decode, PI filter, bank words, presets |

Leaf cells are xschem schematics, netlisted by `make netlists` into `build/xschem/`. Block tops and the loop level (`pll/kdc_pll.spice`) are hand-written SPICE. The loop logic runs inside ngspice through `d_cosim` with Icarus (`pll/kdc_cosim.sv`).

## Documents

- `doc/design_review.rst` lists the faults found in the plan, their fixes and the runs that cover them.
- `doc/failure_*.md` keeps each design failure met on the way, with its cause and fix.
- `signoff/pending` lists every row that is not met and every part that is not built yet.
- `doc/lock_typ.png` (phase error of the two loop runs at the typical corner) and `doc/noise_width_slow.png` (phase noise of each swept width by source, slow corner, estimates) are drawn by `make plots` from the folder of the last `signoff run`; the committed ones come from the `.ci/run` of this revision's design.
