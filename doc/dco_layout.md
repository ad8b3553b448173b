# The DCO layout

`dco/kdc_dco_layout.tcl` draws `kdc_dco` in Magic: the cross-coupled pairs, the tail with its filter, the coarse, acquisition and tracking banks, the five coarse drivers and the two fixed capacitors. The coil is not drawn. It stays the pi model `kdc_coil` outside the cell, between `outp` and `outn`. The wire-load estimates `cwire_p` and `cwire_n` of `dco/kdc_dco.spice` have no shapes either, since the extracted netlist carries the real wiring.

Every transistor and capacitor comes from the kit's Magic generators (`sg13g2::sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`), placed by `getcell` and wired by explicit boxes. The drivers are the kit's `sg13g2_buf_1` to `sg13g2_buf_16`, read from the kit's GDS with `gds readonly true`. The tail resistor is the kit's KLayout PCell, written by `dco/kdc_dco_klayout.py` and read the same way, because Magic's own `rhigh` lacks two implant layers (`failure_dco_layout_rhigh.md`).

![kdc_dco](kdc_dco_layout.png)

## Floorplan

The cell is 137.8 µm by 346.7 µm (signoff's `kdc_dco.area_um2` = 47762 µm²). The centre line is x = 0, with `outp` on the left and `outn` on the right. From the bottom up:

| Band | Height (µm) | Contents |
|---|---|---|
| Tail | 157 | the 135 µm resistor upright on the left, the gate filter (four 40 µm MIM capacitors in a square), the mirror diode and the fast-settle switch, the tail fingers in two mirrored rows, the 20 µm tail capacitor over the right tail fingers |
| Core | 23 | the NMOS pair, then the PMOS pair in two rows |
| Fixed capacitors | 21 | one 16.45 µm MIM capacitor a side, in the band of the former 19.8 µm one |
| Coarse bank | 68 | nine rows, one bit a row (bit 4 takes four, bit 3 two); the five drivers at the left end |
| Acquisition bank | 52 | eight rows of six units |
| Tracking bank | 17 | five rows, bit 6 in two |

The tank runs on two Metal4 trunks, x = −4 to −2 µm for `outp` and 2 to 4 µm for `outn`, from the core to the top of the tracking bank. Every drain and every MOS capacitor's channel reaches its own side's trunk on a Metal3 bar. The MIM capacitors' top plates form one TopMetal1 sheet a side, tied to the trunk by one TopMetal1 bar at the fixed capacitor.

Both banks and their units are mirrored about the centre line, so each unit's `p` half and `n` half have the same shapes and the same wires. The cross-coupled pairs cannot be mirrored, because their two gate lines must cross the centre line: the right half of each pair is the left half turned 180°, so that both gate lines are equally long and each crosses once at its own height. The coarse switch sits across the centre line, its drain bar on Metal3 towards `xp` and its source bar on Metal2 towards `xn`.

Each acquisition and tracking net has its own Metal2 line across the centre line. Inner units take the lower lines, so each outer unit's stub rises past them. Every line climbs to Metal5 at both its ends and runs out to both edges, so `outp` and `outn` see the same line. The coarse gate lines run on Metal2 under the left capacitors to one Metal4 strap a bit, which the bit's driver feeds.

Supplies run on Metal4 rails: vss at x = ±34 to ±35 µm from the bottom to the top, vdd at ±36 to ±37 µm in the tail, and the tail node at ±31 to ±32 µm. Metal5 buses join the two sides: vdd over the core, vss above the banks and below the resistor. Each guard ring and each source on it share one Metal2 bar.

## Devices

| Schematic device | Drawn as |
|---|---|
| pair NMOS, 176 µm/0.13 µm, 44 fingers | one 44-finger device a side, 4 µm fingers, guard ring |
| pair PMOS, 352 µm/0.13 µm, 88 fingers | two 44-finger devices a side, in a ring each, ring and source on `tail` |
| tail PMOS, 400 µm/0.5 µm, 100 fingers | four 25-finger devices, 4 µm fingers |
| mirror diode, 16 µm/0.5 µm; fast switch, 4 µm/0.13 µm | 4 and 2 fingers; the switch has no ring but a substrate tie 0.9 µm to its right, on Metal1 to the right vss rail |
| tail resistor `rhigh`, 0.5 µm by 135 µm, no bends | kit PCell, straight |
| filter MIM 4 × 40 µm, tail MIM 20 µm, fixed MIM 2 × 16.45 µm | `cap_cmim` generator |
| coarse unit: two 5.9 µm MIM, switch 30 µm/0.13 µm (10 fingers), pull-downs 0.3 µm, pull-ups 0.15 µm/0.5 µm | 31 units; a row's switch is one device of 10 fingers a unit, its pull-downs and pull-ups one device a side with a finger a unit |
| acquisition unit, 0.8 µm/0.5 µm a side | one finger a side, guard ring |
| tracking bit k, 2^k fingers of 0.15 µm a side | devices of at most 16 fingers, guard rings |

The fast switch is the one NMOS device in the tail band. Without its own tie, the far end of its diffusion would lie 21 µm from the nearest substrate tie, the NMOS pair's guard ring, past the 20 µm of the kit's latch-up rule LU.b. The kit's KLayout deck judges LU.b by whole diffusion shapes, so a shape of which only a part is in reach passes `make dco-drc`; with the tie every part of it lies within 2.3 µm of one.

Narrow devices get three changes from the generator's defaults, each for a rule that its own layout breaks: the gate contact moves out (`gate_to_polycont` 0.4 µm, 0.3 µm at 0.5 µm length), the guard ring keeps 0.5 µm from the gates, and each diffusion contact's Metal1 and Metal2 grow downwards to the least area (`failure_dco_layout_narrow_devices.md`). Magic extracts every finger as a device; `signoff extract` sets `rfmode=1` again on the MOS capacitors.

## Ports

| Port | Layer | Place |
|---|---|---|
| `outp`, `outn` | Metal4 | top ends of the trunks |
| `vdd` | Metal5 | the vdd bus over the core, at the centre line |
| `vss` | Metal4 | top of the left vss rail |
| `ibias` | Metal3 | the bar from the mirror diode to the fast switch |
| `bias_fast` | Metal2 | right of the fast switch's gate |
| `coarse0` to `coarse4` | Metal2 | on each driver's input, left of the coarse rows |
| `acq0` to `acq47`, `fine0` to `fine6` | Metal5 | right edge of the banks |

## Building and checking

Draw the cell (writes `build/layout/kdc_dco.gds` and the `.mag` files, in under a second after the resistor's PCell):

```
make dco-layout
```

Check it with the kit's KLayout deck, main and extra rules, density left out (one minute on two threads, 104 s of CPU time):

```
make dco-drc
```

which runs `run_drc.py --path=build/layout/kdc_dco.gds --topcell=kdc_dco --run_dir=build/layout/drc --no_density --mp=2` and prints `kdc_dco: 0 DRC markers`.

Signoff judges the drawn block in its own configuration of kind `analog`, `signoff/kdc_dco.toml`, which `make test` runs beside the models configuration. Its `kdc_dco` cell has `layout = "build/layout/kdc_dco.gds"` and the schematic `build/layout/kdc_dco.lvs.spice`, which `make dco-layout` writes from `dco/kdc_dco.spice` without the two wire estimates `cwire_p` and `cwire_n`. The drawn wiring replaces them, and signoff's `lvs` check refuses ideal elements. The coil, the bias generator and the clock buffer sit on its bench as schematics, with no layout.

Its one row, `dco_fmax`, repeats the specification's row of the same name: at least 3.80 GHz with every bank at its lowest capacitance, at both temperature ends of the specification's three corners. It is the row that the drawn tank's wiring moves most. No locked limits file exists for this block, so signoff's `lock` check notes that the configuration's limits are its own. The bench is the plain deck `benches/dco_fmax.sp`: the extracted block with the coil, the bias generator and the clock buffer loaded by 150 fF and 20 fF, the filter switch closed for 10 ns and then opened, and 20 cycles counted from 2 ns later. On the schematic at typ, 10 ns of hold read within 2.1 MHz of the `dco` bench's 100 ns (4.5184 against 4.5205 GHz at −40 °C, 4.5161 against 4.5175 at 105 °C) at a sixth of the CPU time, and at slow within 0.7 MHz of 20 ns (4.5794 against 4.5801, 4.5686 against 4.5693). These schematic figures have no wire estimates, so they lie above the `dco` bench's.

A whole `signoff run -j 6 signoff/kdc_dco.toml` of revision ea066c9, whose deck still held the switch for 20 ns and counted 30 cycles, gave:

| Check | Result |
|---|---|
| `drc` | PASS in 9 s, no violation (main deck front and back end, and the extra rules; density and antenna rules not run) |
| `lvs` | PASS in 3 s, `kdc_dco.area_um2` = 47762 |
| `pex` | PASS in 3 s (capacitance only) |
| `spec` | `dco_fmax` 4.0596 to 4.1148 GHz, met at every corner and temperature end; signoff fails the item because the other cells on the bench are not drawn, and it is listed in `signoff/pending` |
| `faults` | PASS: `layout_pair_drain_via` fails `lvs` |
| `lock` | PASS, with its own limits |

| Corner | −40 °C | 105 °C |
|---|---|---|
| typ | 4.1148 GHz | 4.1098 GHz |
| slow | 4.1066 GHz | 4.0977 GHz |
| fast | 4.0596 GHz | 4.0748 GHz |

The six extracted runs took 3678 s of CPU time together, 9.5 to 10 CPU-minutes each, and the whole run 14.1 minutes of wall time beside other work on the machine. The planted fault `tests/faults/layout_pair_drain_via.patch` leaves out the via3 from the drain bar of each cross-coupled pair's right half to the `outn` trunk, as a mirrored copy that dropped one via would, and `make dco-layout` redraws the copy.

## Wiring on the tank

Magic's capacitance-only extraction of the layout (`build/extracted/kdc_dco.spice`) puts 355.1 fF of wiring on `outp` and 355.0 fF on `outn`, against the schematic's 15 fF estimate a side. Most of it is inside the pairs' fingers: 130 fF from each tank node to `tail` and 132 fF to vss, then 29 fF between `outp` and `outn`, 32 fF to the coarse bank's switch nodes, 15 fF to the acquisition lines and 12 fF to the tracking lines.

## The extracted block on the dco bench

The `dco` bench ran on the extracted netlist through a copy of the models configuration whose `kdc_dco` cell has `layout = "build/layout/kdc_dco.gds"` and `schematic = ["build/kdc_dco.lvs.spice"]`. With that key `signoff sim` extracts the cell with Magic itself and puts that netlist into the bench's `cells.spice` ("kdc_dco, extracted by Magic"), equal line for line to the one that `signoff extract` writes. The coil, the bias generator and the clock buffer stay schematics.

The copy also needs a `[spice] include` of one file that holds the kit's `sg13g2_buf_1` and `sg13g2_buf_4` and the schematic's `kdc_dco_core`, `kdc_dco_tail` and `kdc_dco_fine_bank`. The bench names these in its own fixtures and in its core and carry decks, and it found them in the schematic, which the flat extraction no longer provides. Without the include the tuning deck stops at once ("unknown subckt: ... sg13g2_buf_1"). So in the extracted runs `startup_ratio` is the schematic core's negative conductance over the extracted tank's loss, and `fine_carry_lsb` is the schematic's tracking bank. Every frequency, step and amplitude is the extracted block's.

| Netlist | MOS devices | MIM capacitors | `rhigh` | Other elements |
|---|---|---|---|---|
| schematic (`dco/kdc_dco.spice`, flattened) | 406 instances, 1241 fingers | 69 | 1 | 2 wire estimates |
| extracted | 1241, one a finger | 69 | 1 | 598 wiring capacitors, one 1e15 Ω resistor from a floating net to ground |

The table gives every figure that the bench printed at typ on this layout (fixed capacitors 19.8 µm a side). The schematic columns are `signoff sim signoff/kudriftclock.toml dco --corner typ --samples 0` (915 s of CPU time, 8.9 minutes on two cores), and the extracted columns are the same command on the configuration's copy with `-j 2` (6079 s of CPU time, 60.5 minutes). The `f_..._ghz` rows are the bench's code windows.

| Figure | schematic, −40 °C | extracted, −40 °C | schematic, 105 °C | extracted, 105 °C |
|---|---|---|---|---|
| `f_low_0_ghz` | 4.10280 | 3.80193 | 4.07228 | 3.77807 |
| `f_all_min_ghz` | 4.36603 | 4.00408 | 4.36026 | 3.99717 |
| `f_code1_ghz` | 4.33371 | 3.98571 | 4.32820 | 3.97880 |
| `f_code3_ghz` | 4.27423 | 3.95020 | 4.26862 | 3.94331 |
| `f_code7_ghz` | 4.16205 | 3.88091 | 4.15655 | 3.87405 |
| `f_code15_ghz` | 3.96115 | 3.75294 | 3.95549 | 3.74591 |
| `f_mid_ghz` | 3.85575 | 3.66665 | 3.84269 | 3.65315 |
| `f_acq_up_ghz` | 3.82731 | 3.64217 | 3.81342 | 3.62812 |
| `f_fine_max_ghz` | 3.83310 | 3.64952 | 3.81267 | 3.63146 |
| `f_fine_min_ghz` | 3.87544 | 3.67859 | 3.86482 | 3.66802 |
| `f_low_15_ghz` | 3.74801 | 3.57607 | 3.72665 | 3.55828 |
| `f_top_31_ghz` | 3.63077 | 3.53043 | 3.62549 | 3.52306 |
| `f_all_max_ghz` | 3.45454 | 3.37436 | 3.43990 | 3.36104 |
| `amplitude_v` | 0.836919 | 0.817502 | 0.757644 | 0.738166 |
| `tail_vsd_v` | 0.366623 | 0.374894 | 0.439564 | 0.448283 |
| `tail_vsd_min_v` | 0.343989 | 0.352973 | 0.420033 | 0.433851 |
| `fmin_ghz` | 3.45454 | 3.37436 | 3.4399 | 3.36104 |
| `fmax_ghz` | 4.36603 | 4.00408 | 4.36026 | 3.99717 |
| `overlap_pct` | 710.806 | 978.674 | 779.334 | 1053.62 |
| `overlap_worst_code` | 15 | 3 | 15 | 15 |
| `coarse_mhz` | 20.7089 | 15.1977 | 20.6199 | 15.2775 |
| `coarse_mean_mhz` | 19.9017 | 15.19 | 19.9716 | 15.2921 |
| `acq_mhz` | 3.55543 | 3.05933 | 3.65881 | 3.12883 |
| `bank_range_mhz` | 213.149 | 176.867 | 228.847 | 187.63 |
| `fine_khz` | 333.376 | 228.853 | 410.572 | 287.893 |
| `kick_offset_mhz` | −5.01196 | −2.97041 | −1.20686 | −0.964333 |
| `fine_carry_lsb` | 0.00130945 | 0.00130945 | 0.00150622 | 0.00150622 |
| `fine_carry_khz` | 0.43654 | 0.299673 | 0.61841 | 0.43363 |
| `kdco_fine_hz` | 333376 | 228853 | 410572 | 287893 |
| `startup_ratio` | 3.78975 | 3.83615 | 3.27046 | 3.28986 |
| `tank_rp_ohm` | 223.038 | 225.758 | 221.704 | 222.998 |
| `cpu_s` | 535.25 | 3596.59 | 380.33 | 2477.67 |

The extracted block runs 363 MHz lower at the top of the range (`fmax_ghz`) and 79 to 80 MHz lower at the bottom (`fmin_ghz`), and still meets the four rows at typ. Its coarse, acquisition and tracking steps are 26 %, 14 % and 30 % smaller. `signoff sim` prints "met on the schematic" for these rows although `kdc_dco` was the extracted netlist, and its last line names only the coil, the bias generator and the clock buffer as schematics.

With 1 nH across the tank, the shift is 102 fF of differential capacitance at full code and 253 fF at the lowest code (105 °C). An AC deck with the bench's tank fixture at 3.75 GHz, run outside `signoff` at typ and −40 °C, splits it. The extracted devices hold 101 fF less than the schematic's at full code, the wiring adds 192 fF, and the coarse bank's switch nodes add the part that depends on the code. Each coarse switch has its drain bar on Metal3 over its source bar on Metal2, which couples `xp` to `xn` by 147 fF in bit 4 and 9.4 fF in bit 0. An open bit then passes much more than its switch's own capacitance, so the lowest code rises by 171 fF more than full code does.


## Fixed capacitance for the drawn tank

The fixed capacitors move both ends of the range alike, so they can return one end, not both. The end to return is the lowest frequency, which has the least room of any DCO row: the schematic reaches 3.653 GHz against the specification's 3.70 GHz with the slow transistors and the fast passives (README, Crossings). Each fixed capacitor must therefore lose the extracted block's full-code shift a side. The AC deck gives 91.1 fF of differential capacitance at −40 °C, which is 182 fF a side. The bench's `all_max` windows give 102 fF at 105 °C, an estimate from 1 nH alone that leaves out the coil's shunt branches. A `cap_cmim` of side s holds 1.5 s² + 0.16 s fF at typ, which is 591.2 fF at 19.8 µm and 408.5 fF at 16.45 µm, 182.7 fF less. The proposal is 16.45 µm a side.

Returning the lowest code as well would take 253 fF of differential capacitance, 506 fF a side, nearly all of each fixed capacitor, and it would raise the lowest frequency by about 80 MHz, past 3.70 GHz at that crossing. The lowest code's extra shift comes from the coarse switches' stacked bars, so the way to win back the top of the range is to draw each switch's drain and source bars apart. That is not done.

### The change

`dco/kdc_dco.spice` now has fixed capacitors of 16.45 µm, and its wire estimates `cwire_p` and `cwire_n` are 198 fF, the extracted tank's excess at full code (the earlier 15 fF plus the 182.7 fF that the capacitors lost). The layout script draws the smaller capacitors in the same band, with the same inner edge and the TopMetal1 sheet cut to their bottom edge. `make dco-drc` prints `kdc_dco: 0 DRC markers` (113.8 s of CPU time, 1.1 minutes), `signoff extract signoff/kdc_dco.toml kdc_dco` matches, and the extraction puts 355.5 fF of wiring on `outp` and 355.3 fF on `outn`.

The AC deck at −40 °C, outside `signoff`, reads the imaginary part of the tank's differential admittance at 3.75 GHz:

| Code | schematic, 19.8 µm, 15 fF | extracted, 19.8 µm | extracted, 16.45 µm | schematic, 16.45 µm, 198 fF |
|---|---|---|---|---|
| full (31, 48, 127) | 7.9710 mS | 10.1179 mS | 7.9704 mS | 7.9751 mS |
| all coarse bits on (31, 0, 0) | 2.8492 mS | 5.4455 mS | 3.2980 mS | 2.8533 mS |
| lowest (0, 0, 0) | −11.9944 mS | −5.8196 mS | −7.9716 mS | −11.9902 mS |

So at full code the extracted 16.45 µm block and the new schematic sit within 0.2 fF of the former schematic, and at the lowest code the extracted block keeps 171 fF more than the schematic.

The schematic's `dco` bench at typ, before and after (`signoff sim signoff/kudriftclock.toml dco --corner typ --samples 0`, the second with `-j 1`, 1011 s of CPU time and 16.8 minutes), moves by less than 1 MHz:

| Figure | schematic 19.8 µm, −40 °C | schematic 16.45 µm, −40 °C | schematic 19.8 µm, 105 °C | schematic 16.45 µm, 105 °C |
|---|---|---|---|---|
| `f_low_0_ghz` | 4.10280 | 4.10247 | 4.07228 | 4.07199 |
| `f_all_min_ghz` | 4.36603 | 4.36544 | 4.36026 | 4.35980 |
| `f_code1_ghz` | 4.33371 | 4.33320 | 4.32820 | 4.32775 |
| `f_code3_ghz` | 4.27423 | 4.27371 | 4.26862 | 4.26830 |
| `f_code7_ghz` | 4.16205 | 4.16156 | 4.15655 | 4.15621 |
| `f_code15_ghz` | 3.96115 | 3.96073 | 3.95549 | 3.95518 |
| `f_mid_ghz` | 3.85575 | 3.85544 | 3.84269 | 3.84246 |
| `f_acq_up_ghz` | 3.82731 | 3.82703 | 3.81342 | 3.81319 |
| `f_fine_max_ghz` | 3.83310 | 3.83283 | 3.81267 | 3.81245 |
| `f_fine_min_ghz` | 3.87544 | 3.87514 | 3.86482 | 3.86456 |
| `f_low_15_ghz` | 3.74801 | 3.74773 | 3.72665 | 3.72642 |
| `f_top_31_ghz` | 3.63077 | 3.63047 | 3.62549 | 3.62525 |
| `f_all_max_ghz` | 3.45454 | 3.45437 | 3.43990 | 3.43977 |
| `amplitude_v` | 0.836919 | 0.837232 | 0.757644 | 0.757757 |
| `tail_vsd_v` | 0.366623 | 0.366557 | 0.439564 | 0.439512 |
| `tail_vsd_min_v` | 0.343989 | 0.343949 | 0.420033 | 0.419775 |
| `fmin_ghz` | 3.45454 | 3.45437 | 3.4399 | 3.43977 |
| `fmax_ghz` | 4.36603 | 4.36544 | 4.36026 | 4.3598 |
| `overlap_pct` | 710.806 | 710.731 | 779.334 | 778.278 |
| `overlap_worst_code` | 15 | 15 | 15 | 15 |
| `coarse_mhz` | 20.7089 | 20.6604 | 20.6199 | 20.6195 |
| `coarse_mean_mhz` | 19.9017 | 19.9003 | 19.9716 | 19.9707 |
| `acq_mhz` | 3.55543 | 3.55099 | 3.65881 | 3.65943 |
| `bank_range_mhz` | 213.149 | 212.999 | 228.847 | 228.761 |
| `fine_khz` | 333.376 | 333.101 | 410.572 | 410.326 |
| `kick_offset_mhz` | −5.01196 | −4.99547 | −1.20686 | −1.21506 |
| `fine_carry_lsb` | 0.00130945 | 0.00130945 | 0.00150622 | 0.00150622 |
| `fine_carry_khz` | 0.43654 | 0.43618 | 0.61841 | 0.61804 |
| `kdco_fine_hz` | 333376 | 333101 | 410572 | 410326 |
| `startup_ratio` | 3.78975 | 3.79211 | 3.27046 | 3.27248 |
| `tank_rp_ohm` | 223.038 | 223.177 | 221.704 | 221.842 |
| `cpu_s` | 535.25 | 611.8 | 380.33 | 396.6 |

The extracted 16.45 µm block's `dco` bench at typ and 105 °C (`signoff sim -j 1 build/kdc_dco_drawn.toml dco --corner typ --samples 0 --at temp=105`) was stopped for time after its tuning deck (about 43 CPU-minutes), so it printed the code windows and none of the later figures:

| Window | schematic, 16.45 µm | extracted, 16.45 µm | extracted, 19.8 µm |
|---|---|---|---|
| `all_min` (`fmax_ghz`) | 4.35980 | 4.11202 | 3.99717 |
| `low_0` | 4.07199 | 3.87730 | 3.77807 |
| `code15` | 3.95518 | 3.84107 | 3.74591 |
| `mid` | 3.84246 | 3.74243 | 3.65315 |
| `low_15` | 3.72642 | 3.64112 | 3.55828 |
| `top_31` | 3.62525 | 3.60240 | 3.52306 |
| `all_max` | 3.43977 | 3.43079 | 3.36104 |

At full code the extracted block now sits 9 MHz under the schematic, against 79 MHz before, and at the lowest code 248 MHz under it, against 363 MHz before. Its run at −40 °C was stopped for time too.

## What is not done

The models configuration still simulates the schematic of `kdc_dco`, with the 198 fF estimates, so every DCO row there but this configuration's `dco_fmax`, and every loop row, comes from the schematic. Back-annotating it takes the `layout` key on the cell, a `dco` bench that finds its kit buffers and the core, tail and tracking-bank subcircuits without the schematic, and 6.6 times the schematic's CPU time on that bench, with the `model`, `loop` and `spur` benches growing alike. The coarse switches' drain and source bars still overlap. The full `dco` bench has not run on the extracted 16.45 µm block at slow or fast. The filter resistor's parasitics and every wire's resistance are left out (capacitance only).
