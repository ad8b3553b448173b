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

LOOP_RUNS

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
