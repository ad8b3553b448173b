# kudriftclock datasheet

kudriftclock is an integer-N all-digital PLL for IHP SG13G2. It multiplies a 125 MHz reference by 30 and gives the 3.75 GHz sampling clock of a high-speed ADC. A complementary LC DCO is tuned by three capacitor banks (coarse, acquisition and tracking). A vernier TDC behind a phase-frequency detector measures the phase error once a reference cycle. SystemVerilog logic at 125 MHz searches the band, acquires, calibrates its own loop gain, filters the error onto the banks and follows the die temperature. You control and observe the loop through a 16-bit APB register block.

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

One figure comes from an extracted layout: the DCO's highest frequency in the drawn block's own configuration, `signoff/kdc_dco.toml`. Every other figure in this datasheet comes from the transistor-level schematics in ngspice or from the phase-domain model with parameters measured on those schematics, and each says which.

## Pins

The table lists the pins of the PLL as a block. The reference clocks the logic and, through two kit inverters, the TDC. The APB port runs on the same clock and has no separate bus clock.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| `ref_in` | in | reference | 125 MHz reference, the logic's `clk_ref` |
| `rst_n` | in | asynchronous | reset of the logic, active low |
| `psel`, `penable`, `pwrite` | in | `clk_ref` | APB control |
| `paddr[5:0]` | in | `clk_ref` | APB byte address |
| `pwdata[15:0]` | in | `clk_ref` | APB write data |
| `prdata[15:0]` | out | `clk_ref` | APB read data |
| `pready`, `pslverr` | out | `clk_ref` | always 1 and 0 |
| `lock` | out | `clk_ref` | lock declared, the same as `STATUS.LOCK` |
| `e[6:0]`, `e_valid`, `integral[17:0]` | out | `clk_ref` | decoded phase error in half TDC steps, its valid flag and the tracking integrator, for observation |
| `clk_adc` | out | DCO, 3.75 GHz | ADC clock, rated for a 150 fF load |
| `vdd` | supply | | 1.2 V for every block |
| `vss` | ground | | |

The logic's preset inputs (`preset_mode` and the codes and gains beside it) serve the transistor loop runs and are tied to 0 on the chip.

### Block interfaces

Inside the PLL the blocks connect as the loop deck `pll/kdc_pll.spice` shows. A kit buffer drives each bank bit, the divider reset and `bias_fast` from the logic, and a kit buffer loads each TDC output as the capture flip-flop does.

| Block | Port | Direction | Description |
|---|---|---|---|
| `kdc_dco` | `outp`, `outn` | inout | tank nodes, to the coil and the clock buffer |
| | `ibias` | in | reference current into the tail mirror's diode, which the tail multiplies by 25 |
| | `bias_fast` | in | 1 closes the switch across the tail's filter resistor |
| | `coarse0` to `coarse4` | in | coarse MIM bank, binary, code 0 gives the highest frequency |
| | `acq0` to `acq47` | in | acquisition bank, thermometer, more units give a lower frequency |
| | `fine0` to `fine6` | in | tracking bank, binary, a higher code gives a lower frequency |
| `kdc_coil` | `la`, `lb` | inout | 1 nH pi model across `outp` and `outn`, Q from `coil_q` |
| `kdc_bias` | `ibias` | out | sinks the DCO's reference current from a silicide-resistor beta multiplier |
| `kdc_clkbuf` | `inp`, `inn` | in | AC-coupled inputs on the tank nodes |
| | `clk_adc` | out | tapered chain into the ADC clock pin |
| | `clk_div` | out | separate tap for the divider |
| `kdc_div` | `clk` | in | `clk_div` from the clock buffer |
| | `rst_n` | in | `div_rst_n` from the logic, released on a rising reference edge |
| | `div` | out | input divided by 30 (TSPC ÷2, TSPC ÷3, static ÷5) |
| `kdc_tdc` | `ref`, `div` | in | reference and divider edges, each through two kit inverters |
| | `therm0` to `therm19` | out | vernier thermometer, held until a precharge after the capture edge |
| | `sign` | out | 1 when the divider edge came after the reference edge (DCO late) |
| | `done` | out | 1 once STOP has left the end of the lines, status only |
| | `up`, `dn` | out | phase detector outputs, for observation |
| `kdc_ctrl` | `therm`, `sign`, `done` | in | captured on the falling reference edge |
| | `coarse`, `acq`, `fine` | out | bank words, each bit straight from a flip-flop |
| | `div_rst_n`, `bias_fast` | out | divider reset and the filter switch, `bias_fast` resets to 1 |

Every analog block also has `vdd` and `vss`.

## Registers

The register block decodes a 6-bit byte address and holds 16-bit registers. The table follows `regs/kdc_regs.csv`, which also generates `rtl/kdc_regs_pkg.sv` and `sw/kdc_regs.h`. Access rw is read and write, ro is read only, and w1c is cleared by writing 1.

| Offset | Register | Field | Bits | Access | Reset | Description |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | ENABLE | 0 | rw | 0 | run the start-up sequence and the loop |
| | | MANUAL | 1 | rw | 0 | banks from COARSE, ACQ and FINE with the divider running |
| | | BW_SCALE | 7:4 | rw | 8 | calibrated bandwidth in eighths of 1.5 MHz |
| 0x04 | STATUS | STATE | 3:0 | ro | 0 | sequencer state (0 RESET to 6 TRACK and 7 WAIT) |
| | | LOCK | 4 | ro | 0 | lock declared |
| | | LOL | 5 | w1c | 0 | loss of lock since last cleared |
| | | BAND_FAIL | 6 | ro | 0 | no band reaches the target |
| | | CAL_FAIL | 7 | ro | 0 | gain or ratio calibration failed |
| | | DRIFT_LIMIT | 8 | ro | 0 | drift tracking reached an acquisition end |
| | | TDC_DONE | 9 | ro | 0 | the last conversion left the end of the lines (synchronised and never decoded) |
| | | DCO_DEAD | 10 | ro | 0 | no divider edge for 32768 cycles in WAIT |
| | | SETTLE_FAIL | 11 | ro | 0 | four settles on the tracking bank in a row failed |
| 0x08 | COARSE | CODE | 4:0 | rw | 16 | coarse bank code (written in manual mode) |
| 0x0C | ACQ | UNITS | 5:0 | rw | 24 | acquisition units on (written in manual mode) |
| 0x10 | FINE | CODE | 6:0 | rw | 64 | tracking bank code (written in manual mode) |
| 0x14 | ALPHA | VALUE | 7:0 | rw | 28 | proportional gain with 4 fractional bits |
| 0x18 | BETA | VALUE | 9:0 | rw | 20 | integral gain with 10 fractional bits |
| 0x1C | GAIN | G0 | 15:0 | ro | 0 | measured TDC steps per tracking step per cycle with 14 fractional bits |
| 0x20 | RATIO | VALUE | 15:0 | ro | 2560 | tracking steps per acquisition unit with 8 fractional bits (signed) |
| 0x24 | LOCKCFG | CYCLES | 7:0 | rw | 128 | cycles within the threshold before lock |
| | | LOL_CYCLES | 11:8 | rw | 8 | saturated cycles before loss of lock |
| | | THRESHOLD | 15:12 | rw | 3 | largest error magnitude for lock in half steps |
| 0x28 | TDC | ERROR | 15:0 | ro | 0 | last TDC error in half steps (signed) |
| 0x2C | DRIFT | MOVES | 15:0 | ro | 0 | acquisition moves made by drift tracking |
| 0x30 | ID | VALUE | 15:0 | ro | 0x4B44 | block identifier |
| 0x34 | BANG | PROP | 9:0 | rw | 132 | step of the code for a half-step reading in 2^-11 tracking steps |
| | | INT | 15:10 | rw | 1 | step of the integrator for a half-step reading in 2^-11 tracking steps |

COARSE, ACQ and FINE read back the bank words in every mode. Gain calibration overwrites ALPHA, BETA and GAIN, and ratio calibration writes RATIO. The states and the filter are described in `doc/logic.md`.

## Operating conditions

| Condition | Value |
|---|---|
| Supply `vdd` | 1.2 V ± 5 % (1.14 to 1.26 V) |
| Temperature | −40 to 105 °C |
| Temperature ramp in lock | up to 10 °C/ms |
| Reference frequency | 125 MHz |
| Divide ratio and output frequency | 30, 3.75 GHz |
| Load on `clk_adc` | 150 fF |
| Nominal loop bandwidth | 1.5 MHz (`BW_SCALE` 8) |
| Noise of the DCO's supply at 1 MHz | ≤ 10 nV/√Hz |

The supply, temperature, reference, ratio, load and bandwidth are the specification's. The supply noise is a requirement of this design on the on-chip regulator that feeds the DCO, which is not part of the PLL. The jitter and bandwidth figures assume a reference phase-noise floor of −150 dBc/Hz. The bandwidth leaves the 1.0 to 2.2 MHz window at −145 and at −160 dBc/Hz. The corners are typical (tt, 1.2 V, 25 °C), slow (ss, 1.14 V, 105 °C) and fast (ff, 1.26 V, −40 °C), and the DCO rows also run at −40 °C and 105 °C at every corner.

## Electrical characteristics

"Worst" is the worst value over the runs that the row covers. The Run column names the run that made the figure, as listed in README.md. Run Z is the whole sign-off run of revision 94faa1e on a clean clone, and most rows come from it. Runs R and W are earlier whole runs, run X is the `model` bench after the `BANG` steps were retuned, run H is the `dco` bench and the `model` bench with the supply part, and run AB is the converter's ten slow mismatch samples as CI measures them, from the sign flip, count 1 and the full scale of each side. The From column says whether the figure comes from the schematic or the model. None comes from an extracted layout yet.

| Figure | Specification | Worst | Where | Run | From | Status |
|---|---|---|---|---|---|---|
| DCO lowest frequency | ≤ 3.70 GHz | 3.46 GHz | fast, 105 °C | Z | schematic | met |
| DCO highest frequency | ≥ 3.80 GHz | 4.25 GHz | fast, −40 °C | Z | schematic | met |
| Coarse-band overlap | ≥ 10 % of a step | 399 % | slow, −40 °C | Z | schematic | met |
| Start-up ratio at the design width | ≥ 2 | 2.06 | slow, −40 °C | Z | schematic | met |
| DCO offset of a start with the filter switch open, mid code | printed | −5.0 MHz (−1.2 at typ, 105 °C; −2.5 / +0.9 at fast, −40 / 105 °C) | typ, −40 °C | Z | schematic | printed |
| DCO phase noise at 1 MHz with every part (estimate) | ≤ −104 dBc/Hz | −114.46 dBc/Hz (−109.81 / −105.65 at typ / fast, printed) | slow, 105 °C | R, H | schematic | met |
| PN(W) fit error | ≤ 1.5 dB | 4.14 dB (4.14 / 1.24 / 4.07 at typ / slow / fast) | typ | Z | schematic sweep, fitted | missed |
| Fitted W* inside the sweep | ≥ 10 % margin | no finite W* (R = 0) | every corner | Z | schematic sweep, fitted | missed |
| Design width against the rule | ≤ 10 % | 3.9 % | slow | Z | schematic | met |
| Loop bandwidth from the reference noise, worse of −40 and 105 °C | 1.0 to 2.2 MHz | 1.71 MHz (typ 1.46 / 1.71, slow 1.40 / 1.62, fast 1.25 / 1.48 at −40 / 105 °C) | typ, 105 °C | Z | model | met with the schematic's tracking step; fails with the drawn block's smaller tracking step (30 % smaller at typ) with the fast transistors at −40 °C |
| Loop peaking, same runs | ≤ 2 dB | 1.06 dB (typ 1.06 / 1.01, slow 0.93 / 0.86, fast 0.83 / 0.90) | typ, −40 °C | X | model | met |
| Integrated jitter, 10 kHz to 100 MHz (estimate) | ≤ 1.5 ps (1.2 stretch) | 0.47 ps (0.31 / 0.24 / 0.47) | fast | Z | model | met |
| Cycle slips, −40 to 105 °C at 10 °C/ms | 0 | 0 | every corner | Z | model | met |
| Peak phase error in that ramp | ≤ 20 ps | 8.01 ps (6.65 / 4.92 / 8.01) | fast | K | model | met |
| Lock from cold start, bias wait included (stretch) | ≤ 3 µs | 17.54 µs (16.60 / 17.28 / 17.54) | fast | K | model | missed, gates nothing |
| TDC step | ≤ 15 ps | 11.03 ps (8.04 / 11.03 / 6.25) | slow | W, Z | schematic | met |
| TDC missing codes | 0 | 0 | every corner | W, Z | schematic | met |
| TDC range | ≥ 80 ps | 124.8 ps | fast | W, Z | schematic | met |
| TDC sign errors beyond full scale | 0 | 0 | every corner | W, Z | schematic | met |
| TDC START/STOP skew | printed | −1.87 / −2.68 / −1.40 ps | typ / slow / fast | W, Z | schematic | printed |
| TDC zero code below / above the sign flip | ≥ 0.5 step | 1.04 / 1.22 steps (1.06 / 1.24 slow, 1.12 / 1.22 fast) | typ | W, Z | schematic | met |
| TDC narrowest / widest code inside the range | ≥ 0.5 / ≤ 1.5 step | 0.78 / 1.30 steps (0.78 / 1.24 typ, 0.84 / 1.24 slow, 0.82 / 1.30 fast) | every corner | W, Z | schematic | met |
| TDC failed conversions, thermometer and sign | 0 | 0 | every corner | W, Z | schematic | met |
| TDC step, 10 mismatch samples | ≤ 15 ps | 13.06 ps (sample 10) | slow | AB | schematic | met |
| TDC missing codes, 10 mismatch samples | 0 | 2 (sample 7; 1 in sample 3, 0 in the other eight), every code measured outside CI | slow | W | schematic | missed |
| TDC zero codes, 10 mismatch samples | ≥ 0.5 step | 0.56 below (sample 3, met), 0.098 above (sample 6, missed) | slow | AB | schematic | missed above |
| TDC narrowest / widest of all 40 codes, 10 mismatch samples | ≥ 0.5 / ≤ 1.5 step | 0 (samples 3 and 7) / 2.17 (sample 5), every code measured outside CI | slow | W | schematic | missed |
| TDC failed conversions, 10 mismatch samples | 0 | 0 | slow | W, AB | schematic | met |
| Divider maximum input frequency | ≥ 4.5 GHz | 5.2 GHz | slow | Z | schematic | met |
| ADC clock duty cycle into 150 fF | 45 to 55 % | 50.66 % (50.05 / 49.34 / 50.66) | fast | Z | schematic | met |
| ADC clock duty cycle, 10 mismatch samples | 45 to 55 % | 46.06 % (sample 5; 46.06 to 52.21) | slow | Z | schematic | met |
| ADC clock rise time, 20 to 80 % | ≤ 50 ps | 29.6 ps | slow | Z | schematic | met |
| Tail current settled within 0.6 % after the supply ramp | ≤ 1.0 µs | 0.35 µs (0.07 / 0.35 / 0.07) | slow, −40 °C | Z | schematic | met |
| Reference spur | ≤ −40 dBc | −52.9 dBc (−53.1 / −53.2 / −52.9) | fast | W (typ also X) | schematic and model | met |
| Lock at typical, peak error over the last 40 cycles of the settling run | ≤ 20 ps | 11.5 ps | typ | Z | schematic, DCO and divider fitted | met |
| Lock at every corner, same figure | ≤ 20 ps | 11.5 / 16.7 / 14.8 ps | typ / slow / fast | Z | schematic, DCO and divider fitted | met |
| Start error of the settling run | ≥ 50 ps | 65.4 / 71.4 / 61.2 ps | typ / slow / fast | Z | schematic, DCO and divider fitted | met |
| Divider periods not 30 DCO cycles (transistor check) | 0 | 0 | every corner | Z | schematic | met |
| Corrections of the wrong sign (transistor check) | 0 | 0 | every corner | Z | schematic | met |
| Supply power in lock, clock buffer included (transistor check) | ≤ 90 mW | 7.90 mW (6.29 / 10.03 at slow / fast) | typ | Z | schematic | met |
| Phase error at the transistor check's first compared edge | printed | 11.0 / 8.4 / 9.1 ps | typ / slow / fast | Z | schematic | printed |
| Largest phase error of the transistor check's ten cycles | printed | 29.3 / 32.3 / 33.3 ps | typ / slow / fast | Z | schematic | printed |
| Model against transistors on the phase step | ≤ 20 % | 7.1 / 8.7 / 2.7 % | typ / slow / fast | Z | model and schematic | met |
| Logic bench failures, cases, unknown outputs | 0, ≥ 6, 0 | 0, 50, 0 | Icarus | Z | RTL on the model | met |
| Logic through the OpenROAD flow, routed block with extracted wires: setup / hold slack, derate, route markers | ≥ 0 / ≥ 0 ns, ≥ 5 %, 0 | 0.236 / 0.135 ns, 5 %, 0 | slow / fast | G | routed block of the logic | met |

The settling run holds the TDC on transistors with a behavioural DCO and divider fitted to that corner's transistor measurements, and the transistor check holds every block on transistors for ten reference cycles started in lock.

### DCO phase noise by source

The DCO's phase noise at 1 MHz is the sum of the parts below at the design width. All the parts are estimates from simulated sensitivities and device noise on the schematic, because ngspice has no periodic noise analysis. The parts and the whole are run Z's. The tail current, pushing, noise current and filter rows are run R's at typ and slow and run H's at fast. The specification's limit of −104 dBc/Hz binds at slow and 105 °C, and the other corners are printed.

| Part at 1 MHz (dBc/Hz) | typ | slow | fast |
|---|---|---|---|
| pair | −114.76 | −118.55 | −110.93 |
| tank loss | −124.91 | −122.90 | −126.18 |
| tail device, mirror diode and filter switch through the pushing | −117.07 | −123.80 | −113.05 |
| tail node at 2f0 | −129.49 | −131.69 | −127.56 |
| bias generator | −122.98 | −130.57 | −117.44 |
| filter resistor | −116.16 | −124.13 | −110.70 |
| supply at the required density | −117.30 | −121.17 | −113.99 |
| whole | −109.78 | −114.40 | −105.57 |
| tail current (mA) | 2.50 | 1.97 | 3.41 |
| tail pushing (MHz/mA) | −49.1 | −23.8 | −66.0 |
| tail noise current at 1 MHz (pA/√Hz) | 63.8 | 53.1 | 82.2 |
| supply pushing (MHz/V) | −191 | −131 | −288 |
| filter resistor (kΩ), its drop (mV) and the gate leakage through it (nA) | 439, 0.35, 0.80 | 456, 0.15, 0.33 | 382, 0.62, 1.63 |

## Bring-up

The logic resets with the banks at coarse 16, acquisition 24 and tracking 64, the divider held and the bias filter bypassed. Bring the PLL up as follows.

1. Apply `vdd` and the reference with `rst_n` low, then release `rst_n`.
2. Set `CTRL.BW_SCALE` if you want a bandwidth other than 1.5 MHz, and set `CTRL.ENABLE`.
3. The sequencer waits for 128 readings that prove a divider edge (1.02 µs), searches the coarse band, acquires on the acquisition bank and settles on the tracking bank. The bias filter is switched in as SETTLE starts.
4. It then calibrates the loop gain (`GAIN`, `ALPHA`, `BETA`) and the acquisition unit (`RATIO`), and enters TRACK, where it sets `LOCK` after `LOCKCFG.CYCLES` cycles within the threshold.
5. Read `STATUS` for lock and the fail flags, and `COARSE`, `ACQ` and `FINE` for the codes.

With any of `BAND_FAIL`, `DCO_DEAD` and `SETTLE_FAIL` set the sequencer stays in RESET until you clear and set `ENABLE` again. `CAL_FAIL` does not stop the loop, which then locks with the register gains or the default ratio.

The C code in `sw/kdc_bringup.c` runs this sequence for you. It reaches the registers only through the `read32` and `write32` functions and the base address that you pass in `struct kdc_bus`, and every wait is a bounded number of status polls. `kdc_bringup` runs every step with one poll budget (`KDC_POLLS_DEFAULT` is 32768 polls, at least 65536 reference cycles), and you can also call each step on its own.

| Function | Action |
|---|---|
| `kdc_reset` | checks `ID`, clears `ENABLE` and `MANUAL` with `BW_SCALE` kept, waits for RESET with no flag set, restores `ALPHA` and `BETA` and clears `LOL` |
| `kdc_band_search` | sets `ENABLE` and polls until the sequencer has passed ACQUIRE |
| `kdc_wait_lock` | polls until `LOCK` is set |
| `kdc_check_lock` | reads `STATUS` once and reports lock or the failure it shows |
| `kdc_read_codes` | reads `COARSE`, `ACQ` and `FINE` and confirms lock once more |
| `kdc_bringup` | runs the five steps above in order |
| `kdc_result_name` | gives the name of a return code |

| Code | Name | Meaning |
|---|---|---|
| 0 | `KDC_OK` | locked, codes read back, both calibrations passed |
| 1 | `KDC_ERR_TIMEOUT` | the poll budget ran out before lock and before TRACK was seen |
| 2 | `KDC_ERR_BAND_FAIL` | no band reaches the target |
| 3 | `KDC_ERR_DCO_DEAD` | no divider edge for 32768 cycles in WAIT |
| 4 | `KDC_ERR_SETTLE_FAIL` | four settles in a row failed |
| 5 | `KDC_ERR_NO_LOCK` | the sequencer reached TRACK but `LOCK` was not set within the budget |
| 6 | `KDC_ERR_CAL_FAIL` | locked, codes valid, but `CAL_FAIL` is set |
| 7 | `KDC_ERR_READBACK` | a register read a value that the block cannot return |
| 8 | `KDC_ERR_ARGUMENT` | a null bus, callback or result pointer |

After any failure, call `kdc_reset` before the next attempt. To measure the DCO open loop, set `CTRL.MANUAL` and write the codes into `COARSE`, `ACQ` and `FINE`. The bias filter is then switched in after 128 cycles.

## Plots

The committed plots come from run Z, from the schematic and the model.

![Frequency range of each coarse band at every corner and temperature end, with the 3.70 to 3.80 GHz window](tuning.png)

The DCO's coarse bands at each corner and temperature end cover the 3.70 to 3.80 GHz window with overlap (run Z, schematic).

![Phase error of the settling run and the transistor check at the typical corner](lock_typ.png)

Phase error of the two loop runs at the typical corner (run Z). The settling run holds the TDC on transistors with a fitted DCO and divider, and the transistor check holds every block on transistors for ten cycles started in lock.

![DCO phase noise at 1 MHz by source at each corner](noise_sources.png)

The DCO's phase noise at 1 MHz by source at each corner, estimated from simulated sensitivities and device noise on the schematic. The plot is drawn from run Z, the `.ci/run` of revision 94faa1e, supply part included.

![Layout of the DCO core drawn in Magic](kdc_dco_layout.png)

The DCO core's layout, drawn in Magic. Only the highest-frequency row comes from its extraction; the other results use the schematic with wire estimates taken from it.

## Known limitations

Each limitation below stands as a row in `signoff/pending`.

| Row | Limitation |
|---|---|
| `pn_fit` | The fitted phase-noise curve N·√W + R/W misses its simulated points by 4.04 dB at typ and 4.23 dB at fast (1.17 dB at slow, within the 1.5 dB limit), because the simulated flicker upconversion does not fall as R/W. |
| `pn_min_inside` | The fit has no finite optimum width at any corner, so the pair width follows the start-up rule instead. |
| `tdc_missing_mismatch` | Two of the ten slow mismatch samples of the TDC have missing codes (2 in sample 7 and 1 in sample 3, run W). CI measures the samples' step and zero codes only, so this row and the two code-width rows below come from every code measured outside CI (`make tdc-codes`). |
| `tdc_zero_pos_mismatch` | The zero code above the sign flip is 0.098 steps wide at worst in the slow mismatch samples, against at least 0.5. |
| `tdc_code_narrow_mismatch` | The narrowest code is under 0.5 steps in 8 of the 10 slow mismatch samples. |
| `tdc_code_wide_mismatch` | The widest code is 1.58 to 2.17 steps in every slow mismatch sample, against at most 1.5. |
| `kdc_dco:spec:dco_fmax` | The extracted DCO reaches 4.06 to 4.11 GHz with every bank at its lowest capacitance, above the 3.80 GHz limit, but the row counts as met on the extracted block only once the coil, bias generator and clock buffer on its bench are drawn. |
| `dco_layout` | The DCO core and banks are drawn, DRC clean and LVS matched, but only the highest frequency comes from their extraction. On the extracted block the highest frequency is about 250 MHz below the schematic's. |
| `crossings` | At slow and −40 °C the TDC fails 1 conversion of 167 on a sampler that has not resolved at the capture edge, and at the crossings the `model` bench misses `pn_fit` at fast, as at the corners, and the `loop` bench's transistor check at slow and −40 °C started 542.9 ps from lock. With the slow transistors and the fast passives at −40 °C the loop's bandwidth is 0.95 MHz, under the 1.0 MHz limit. |
| `tdc_scan` | The full 1 ps scan has run on three of the ten slow mismatch samples of the TDC (3, 7 and 8), with the codes that the bench's edge measurement gives. The other seven have not been scanned. |
| `loop_two_cores` | The sign-off tool gives every bench one core, so the `loop` bench runs its two chains one after another. |
| `ci_time` | A whole sign-off run took 95.3 minutes and 697 CPU-minutes on 8 cores (run M), over its 60 minutes. With the converter's mismatch samples measuring only the step and the zero codes in CI, run AD took 119.7 minutes and stopped nine bench runs at signoff's 110-minute limit, on a day when the same decks cost the machine about 1.7 times run M's CPU (`failure_ci_bench_time.md`); run AE ended every run, in 108.1 minutes and 778.5 CPU-minutes, and run AF in 76.5 minutes and 548.2 CPU-minutes. |
