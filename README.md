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

RESULTS_TABLE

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

`.ci/run` installs the Python packages, builds the netlists and the logic from source, runs `make test`, and prints `signoff/pending` last.

## How the loop is signed off

The `loop` bench measures the corner's own DCO gains (coarse, acquisition and tracking steps) and TDC step on transistors, presets the banks for 3.75 GHz, and sets the proportional and integral gains from those measurements with the z-domain sizing of the plan (g = 0.056 and g_i = 6.6e-4 per reference cycle, two cycles of latency). The whole loop deck (`pll/kdc_pll.spice`) holds every analog block on transistors, kit buffers between the logic and the banks, and kit inverters on the reference and divider paths into the TDC. The logic runs in Icarus inside ngspice.

The whole transistor deck costs CPU_PER_NS CPU-seconds per simulated nanosecond at the typical corner, so a settling run of 160 reference cycles would take about PROJECTED minutes. That is over the 30 minutes a corner that the specification allows, so two runs stand in for it, and each figure names its run:

| Run | What is on transistors | Length | Figures |
|---|---|---|---|
| transistor check | every block: DCO, coil model, bias, clock buffer with 150 fF, divider, TDC, drivers | 10 reference cycles, started in lock | `count_errors`, `sign_errors`, `power_mw`, `cpu_s_per_ns` |
| settling run | TDC, reference and divider inverters, drivers; the DCO and divider are a behavioural model (`pll/kdc_pll_behav.spice`) fitted to this corner's transistor measurements | 160 reference cycles from a phase error | `start_error_ps`, `hold_error_ps`, `hold_pp_ps` |

The transistor check starts in lock: a first short run finds the loop's own frequency from the divider's first period and the phase of the first compared edge, the tracking code is corrected, and the reference edges are moved by that phase. The settling run starts with the divider about 60 ps late. Phase error is the divider edge minus the reference edge at the TDC's inputs, taken at each reference edge.

## The pair width

The `model` bench sweeps the pair width at constant tail current: five widths from 0.55 to 1.25 times the schematic's, each retuned to 3.75 GHz with the DCO's own banks and loaded by the real clock buffer. The phase noise of each point at 1 MHz is estimated from 20 charge kicks of 100 fC in one transient (the impulse sensitivity of the tank nodes) and from `.noise` of each pair device at 16 bias points of the cycle, combined with the equivalent noise current (a+b)/2 of the complementary pair ("Optimizing MOSFET Channel Width for Low Phase Noise in LC Oscillators", section IV). These are estimates from simulated sensitivities and device noise, since ngspice has no periodic noise analysis. N and R of PN(W) = N·√W + R/W are fitted by least squares in linear units.

Slow corner (ss, 1.14 V, 105 °C), schematic, from `signoff sim signoff/kudriftclock.toml model --corner slow` with the committed width:

| NMOS width (µm) | 96.8 | 123.2 | 149.6 | 176 | 220 |
|---|---|---|---|---|---|
| pair phase noise (dBc/Hz) | −120.67 | −119.54 | −118.11 | −116.70 | −114.78 |
| white part (dBc/Hz) | −121.03 | −120.28 | −119.31 | −118.23 | −116.50 |
| flicker part (dBc/Hz) | −131.65 | −127.61 | −124.30 | −121.98 | −119.63 |
| start-up ratio at −40 °C | 1.35 | 1.62 | 1.88 | 2.13 | 2.49 |
| start-up ratio at 105 °C | 1.78 | 2.06 | 2.33 | 2.57 | 2.90 |

The fit gives N = 1.53e-13 per √µm and R = 0, with a largest error of 2.45 dB. In this design the flicker upconversion rises with width instead of falling as R/W, so the fitted curve has its minimum below every width that starts, and W* = (2R/N)^(2/3) lies below the sweep (`doc/failure_model_width_fit.md` records the sweeps that were tried). The rule then takes the smallest width whose negative conductance is at least twice the tank loss at every corner. That width is 161.7 µm, set by the cold end of the slow corner. The schematic uses 176 µm NMOS (44 fingers) and 352 µm PMOS, which gives a start-up ratio of 2.06 on the `dco` bench at slow and −40 °C and lies 8.9 % above the rule's width. The DCO's phase noise at that width is −115.9 dBc/Hz at 1 MHz (pair and tank loss), against the specification's −104 dBc/Hz.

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
