# TDC: missing codes with mismatch at the slow corner

With mismatch drawn at the slow corner (signoff sim, seed 20001), the 1 ps ramp missed codes +14.5, +18.5 and +19.5 and one code near +10 grew to 40 ps, while the nominal slow run had no missing code. The sign flip also moved to about +6 ps. Seed 1 had no missing code. A later revision missed the two zero codes at the nominal slow corner too (count 1 from -48 to +52 ps, `skew_ps` +13.0), and 6 of the 10 mismatch samples at slow missed up to 3 codes.

The sense-amplifier sampler stays near balance for a long time when the START tap arrives during its decision, so the outcome is set by the mismatch of its cross-coupled devices rather than by the input pair, and stage thresholds can fall out of order. Its decision also ends about 100 ps after the STOP tap, so START needed two extra inverters in the PFD to put the zero code back in place. Those inverters and the amplifier do not scale alike over the corners, which moved `skew_ps` from -3.1 ps at typ to +13.0 ps at slow and removed the zero codes there.

## Arbiter sampler

The arbiter stage compares its START and STOP taps in an arbiter of two kit NAND gates, with the tap on the A pin of both, so that neither input is favoured. A filter of two transistors on each output lets a grant through only once the arbiter has resolved. The grants reach a NAND hold latch through two NAND gates that the STOP tap enables, because an arbiter hands the grant to START as soon as STOP falls again. The first version without that gating read count 20 at every input. START is taken from the NOR through one inverter (1/1.5 um), and the STOP inverter is half that size. A 1 um NMOS gate load on the START line stands where the amplifier's second input was.

Hand-run decks at typ (16 conversions from -120 to +120 ps) set the PFD:

| PFD | Counts at -120, -60, 0, +60, +120 ps |
|---|---|
| START through three inverters, as before | 0 at every input |
| START through one inverter, STOP inverter 1/1.5 um | 10, 3, 0, 3, 10 (count 0 out to 30 ps) |
| STOP inverter 0.5/0.75 um | 12, 5, 0, 5, 12 (count 0 out to 6 ps) |
| STOP inverter 0.35/0.53 um | 13, 7, 2, 7, 13 (no zero code) |

The same deck at slow with the 0.5/0.75 um STOP inverter read 8, 4, 0, 4, 8, with count 0 out to 6 ps and count 1 at 12 ps.

### Attempt 1: 1 um gate load

`signoff sim ... tdc --corner slow --samples 0` and `--corner typ`. Both coarse ramps were monotonic with the zero code in place (count 0 from -5.7 to +5.9 ps at slow, from -6 to +7 ps at typ), and the sign changed once, between 0.2 and 5.9 ps. The code step was about 14.8 ps at slow and 10.4 ps at typ, 1.4 times the 10.4 and 7.65 ps that the bench takes from the line delays. The bench therefore stopped its ramp at 264 ps at slow, short of count 20, and failed. The arbiters load the lines differently in the stages that grant START, which lie below the code edge, and in those that grant STOP, which make up most of the line when the scout conversion is taken. For attempt 2 the bench's ramp reached 1.6 times the scouted full scale. A step of 14.8 ps at slow leaves no margin below 15 ps for mismatch.

### Attempt 2: 0.5 um gate load

The gate load on the START line was halved to take the step of attempt 1 below 15 ps with margin. At typ (`signoff sim ... tdc --corner typ --samples 0`) the bench gave a step of 8.356 ps, 2 missing codes, a range of 158.7 ps, no sign error, `skew_ps` +7.8, `lin_max_lsb` 0.94 and a conversion time of 2.081 ns, at 12.97 CPU-s a conversion (123 conversions, machine loaded). Slow gave a step of 11.69 ps, 2 missing codes, a range of 221.7 ps, no sign error, `skew_ps` +11.2 and 2.9 ns (141 conversions, 11.71 CPU-s each), and fast a step of 6.753 ps, 2 missing codes, a range of 128.1 ps, no sign error, `skew_ps` +6.2 and 1.504 ns (131 conversions, 13.40 CPU-s each). Count 1 ran from -19 to +19 ps at slow and from -6 to +6 ps at fast. The smaller load made the START line faster in stage 0 as well, so START now reaches the first arbiter ahead of STOP at zero input by more than a step, and the zero codes are gone at every corner.

This is not fixed. The arbiter gives a linear transfer (0.94 LSB against 2.4 LSB for the sense amplifier at typ) and, with the 1 um load, zero codes at slow and typ, but its offset at zero input and its step both move with the START line's load, and they must be set together. The next step is to keep the 1 um load and trim the STOP inverter between 0.5/0.75 um and 0.42/0.63 um, then run slow, typ, fast and the 10 slow mismatch samples. With its 990 transistors the converter costs about 13 % more a conversion than with the sense amplifier, and the design goes back to the sense amplifier until the arbiter passes. The arbiter schematics are kept in the revision that added attempt 2 to this note.

### Attempt 3: the sampler holds its own decision

The hold latch and its isolating inverters were removed, and the amplifier now precharges from a line that the reference drives, so its precharge no longer fights the evaluation (`failure_tdc_deck_cost.md`, last section). The nominal corners then have no missing code: typ, slow and fast give 0, with steps of 8.31, 12.37 and 6.59 ps and skews of −1.0, +11.8 and +1.7 ps (`signoff sim ... tdc` at each corner, schematic). The ten slow mismatch samples (`signoff sim ... tdc --corner slow`) gave:

| Sample | Step (ps) | Missing codes | Which |
|---|---|---|---|
| 1 | 11.61 | 2 | ±0.5 |
| 2 | 11.97 | 0 | |
| 3 | 13.40 | 0 | |
| 4 | 10.88 | 0 | |
| 5 | 11.88 | 0 | |
| 6 | 11.48 | 2 | ±12.5 |
| 7 | 11.40 | 3 | ±0.5, +15.5 |
| 8 | 11.88 | 1 | +14.5 |
| 9 | 13.03 | 2 | ±0.5 |
| 10 | 11.70 | 0 | |

Sample 8's run failed its operating point in that run. The figures in its row come from the bench run by hand on the sample's own header and netlist with `rshunt=1e12`, which a `tdc` run now sets after a deck fails without it (`failure_tdc_floating_hold.md`).

Five of ten samples still miss codes (seven of ten before), and the step stays at most 13.40 ps. Two causes remain. In samples 1, 7 and 9 the zero codes are lost, because the nominal slow zero code is narrow (count 0 from −8.5 to +0.9 ps) and mismatch moves stage 0's threshold by more than that. In samples 6, 7 and 8 a stage in the middle of the line decides before the stage in front of it, so one code vanishes. Its threshold moves by more than a step, which the input pair's offset (about 0.5 ps at the START edge's slew) cannot explain. The amplifier decides while the START edge is still moving, and its outcome is then set by the regeneration, that is, by the mismatch of its cross-coupled devices. A sampler whose decision is dominated by its input pair, or larger cross-coupled devices, is the way on. That changes the load on both lines and so the step. `tdc_missing_mismatch` stays in `signoff/pending` with this best figure.

## Diagnosis on one slow sample

Slow mismatch sample 7 misses both zero codes and code +15.5, so it shows both faults. The sign-off tool numbers its samples from seed 1 when `--seed` is 0, and the sample's header sets `.option seed=7`. Its own bench run gave a step of 11.4 ps, 3 missing codes (±0.5 and +15.5) and `skew_ps` +10.98:

    signoff sim signoff/kudriftclock.toml tdc --corner slow --samples 7 -j 3 --out build/signoff/slow7

In that run the nominal slow run and samples 1 and 2 were ended by SIGTERM from outside the bench (exit −15) about 40 s after they started, so they gave no figures. Samples 3 to 7 ran to the end. Every figure in this section comes from the schematic netlist at the slow corner (ss, 1.14 V, 105 °C).

### Method

The sample's `header.spice` and `cells.spice` (in `build/signoff/slow7/spec/tdc/slow_sample_7`) were copied as `header_s7.spice` and `cells_s7.spice`, and mm_ok=0 was set on groups of instances in copies of the netlist. A driver kept outside the repository (`scan.py`, with `variants.py` for the netlists) writes and runs each deck through `write_deck` and `simulate` of `benches/tdc.py` and reads it with `sample_conversions` and `decode` of `model/tdc_measure.py`. Each deck holds the bench's two warm-up inputs (+30.25 and −30.25 ps) followed by one ascending scan at 1 ps pitch on the bench's grid, so `zero:-50:50` converts −49.75 to +50.25 ps. The kit's `.spiceinit` is copied beside the decks and `PDK=ihp-sg13g2` is set.

| Variant | Instances with mm_ok=0 |
|---|---|
| a | none |
| b | the sampler of every stage (MT, MIP, MIN, MXP, MXN, MYP, MYN, MRP, MRN, MRL, MRR, and the two kit inverters x4 and x5 through a copy of sg13g2_inv_1) |
| c | the lines of every stage (MS1, MS2, MD, MF1, MF2, N and P) |
| d | the 20 START and STOP gate transistors of the PFD (XMON1/2, XMOP1 to 4, XMOI1/2, XMAP1/2, XMAN1 to 4, XMAI1/2, XMOD1 to 4) |

Variant d was added after a, b and c had all lost the zero codes. The mid-line window of c lies 22 ps higher than that of a and b because its lines have no mismatch and its step is 12.4 ps. The window was placed from the stage delays of the check deck. The commands, run from the driver's folder:

```
python3 variants.py cells_s7.spice sampler keep cells_s7_sampler_keep.spice
python3 variants.py cells_s7.spice lines keep cells_s7_lines_keep.spice
python3 variants.py cells_s7.spice edges keep cells_s7_edges_keep.spice
python3 variants.py cells_s7.spice sampler plain cells_s7_sampler_plain.spice
python3 variants.py cells_s7.spice lines plain cells_s7_lines_plain.spice
python3 scan.py --variant a --header header_s7.spice --netlist cells_s7.spice --folder runs/a --check
python3 scan.py --variant b0 --header header_s7.spice --netlist cells_s7_sampler_plain.spice --folder runs/b0 --check
python3 scan.py --variant c0 --header header_s7.spice --netlist cells_s7_lines_plain.spice --folder runs/c0 --check
python3 scan.py --variant b --header header_s7.spice --netlist cells_s7_sampler_keep.spice --folder runs/b --check
python3 scan.py --variant c --header header_s7.spice --netlist cells_s7_lines_keep.spice --folder runs/c --check
python3 scan.py --variant a --header header_s7.spice --netlist cells_s7.spice --folder runs/a zero:-50:50
python3 scan.py --variant b --header header_s7.spice --netlist cells_s7_sampler_keep.spice --folder runs/b zero:-50:50
python3 scan.py --variant c --header header_s7.spice --netlist cells_s7_lines_keep.spice --folder runs/c zero:-50:50
python3 scan.py --variant a --header header_s7.spice --netlist cells_s7.spice --folder runs/a mid:154:200
python3 scan.py --variant b --header header_s7.spice --netlist cells_s7_sampler_keep.spice --folder runs/b mid:154:200
python3 scan.py --variant c --header header_s7.spice --netlist cells_s7_lines_keep.spice --folder runs/c mid:176:222
python3 scan.py --variant d --header header_s7.spice --netlist cells_s7_edges_keep.spice --folder runs/d --check zero:-2:28
python3 analyse.py runs a,b,c zero
python3 analyse.py runs a,b mid
python3 analyse.py runs c mid
python3 analyse.py runs d zero
```

Variant a reproduces the signoff run. At the 21 inputs that both converted, the code is the same and the measured input agrees within 0.02 ps.

### Random draws

ngspice draws no random number for a device with mm_ok=0, so every later device takes the draws meant for the one before it. A deck of four diode-connected NMOS at 10 µA (mos_ss_mismatch, seed 7) shows this. With mm_ok=0 on the second device, the third and fourth read exactly the gate voltages that the second and third read with full mismatch (569.70 and 573.29 mV). The variants b, c and d therefore place a copy of each quieted device just before it, with the same model and size and all four pins on vss. The copy takes the device's draws and carries no signal. With such a copy in the four-device deck, the other three devices read their full-mismatch values to all seven printed digits. Variants b0 and c0 are b and c without the copies.

On the converter, a check deck with the scout's inputs (+30.25, −30.25 and +60.25 ps) measures the START and STOP delay of every stage and the tail voltage of every sampler 50 ps before the last reference edge. During precharge the tail is charged through MIN alone, so its level is set by the sampler's own devices and not by the lines. Its spread over the 20 stages of a is 9.5 mV (standard deviation).

| Against a | START line (ps) | STOP line (ps) | Stage delays 1 to 19, START, rms / max (ps) | Stage delays 1 to 19, STOP, rms / max (ps) | Tails, rms / max (mV) |
|---|---|---|---|---|---|
| b | −0.25 | +1.27 | 0.28 / 0.67 | 0.69 / 1.57 | sampler mismatch off |
| b0 | +23.14 | −1.06 | 3.34 / 7.57 | 3.16 / 7.01 | sampler mismatch off |
| c | line mismatch off | line mismatch off | line mismatch off | line mismatch off | 0.33 / 1.02 |
| c0 | line mismatch off | line mismatch off | line mismatch off | line mismatch off | 12.29 / 22.87 |
| d | +1.56 | +0.34 | 0.28 / 0.57 | 0.78 / 1.57 | 0.15 / 0.33 |

The draws do move without the copies. In b0 the delays of stage 0 still agree with a (−0.11 and −0.13 ps) and the change starts at stage 1, right after the first quieted sampler. In c0 the tail of stage 0 already moves by 12 mV. With the copies, the lines of b and the samplers of c and d keep the draws of a. The remaining 0.3 ps (START) and 0.7 to 0.8 ps (STOP) a stage is also seen in d, whose stage devices are untouched, so it does not come from the draws.

### Code widths

A width is the number of 1 ps inputs that gave the code, which is the distance between its two edges taken halfway between inputs. "≥" marks a code cut by the end of the scan. Widths are counted on the asked inputs. The bench's measured input (div rise minus ref rise after the bench's inverters) differs from the asked one by −2.9 to +0.4 ps in these decks.

Codes around zero (a, b and c from −49.75 to +50.25 ps, d from −1.75 to +28.25 ps):

| Code | a (ps) | b (ps) | c (ps) | d (ps) |
|---|---|---|---|---|
| −6.5 | outside | ≥1 | outside | outside |
| −5.5 | ≥6 | 5 | outside | outside |
| −4.5 | 11 | 9 | ≥3 | outside |
| −3.5 | 4 | 8, in two runs | 5 | outside |
| −2.5 | 8 | 5, in two runs | 12 | outside |
| −1.5 | 36 | 37 | 45 | ≥6 |
| −0.5 | missing | missing | missing | 11 |
| +0.5 | missing | missing | missing | 5 |
| +1.5 | 32 | 33 | ≥36 | ≥9 |
| +2.5 | ≥4 | ≥3 | outside | outside |

In b the code is −2.5 at −27.75 ps and −3.5 again at −26.75 ps, a bubble of one input.

Codes around the mid-line fault (a and b from 154.25 to 200.25 ps, c from 176.25 to 222.25 ps):

| Code | a (ps) | b (ps) | c (ps) |
|---|---|---|---|
| +13.5 | ≥7 | ≥9 | ≥6 |
| +14.5 | 15 | 9 | 14 |
| +15.5 | missing | 12 | 5 |
| +16.5 | 19 | 10 | 18 |
| +17.5 | ≥6 | ≥7 | ≥4 |
| Step from the line delays | 11.12 | 11.04 | 12.44 |

The step is (START line − STOP line) / 19 from the check deck, as the bench's scout takes it. Variant d has a step of 11.18 ps.

### Skew at zero

The sign flips between +14.25 and +15.25 ps in all four variants. In a, b and c count 0 never appears and count 1 starts at the flip on both sides, so each zero bin is shorter than 1 ps. The bench's skew (the step less the zero bin, on the side where it is larger) is then about +10.6 ps in a, +10.5 ps in b and +11.9 ps in c. In d count 0 runs from +4.25 to +19.25 ps, which gives zero bins of 11 ps below the flip and 5 ps above it, and a skew of +6.2 ps.

### Conclusion

The lost zero codes do not come from the stages. With the mismatch of every sampler (b) or of every line device (c) turned off, both zero codes are still missing, codes ±1.5 stay 32 to 45 ps wide and the sign flip does not move. With the mismatch of the PFD's 20 START and STOP gate transistors turned off (d), both zero codes come back (11 and 5 ps) while the flip stays in place. In this sample the zero codes are lost to the mismatch of the PFD's OR and AND gates and its START delay inverters, which set the offset between START and STOP at the line input. The data do not support the cross-coupled devices as the cause of the lost zero codes. Which of the PFD's gates carries the offset was not tried.

The lost mid-line code comes mostly from the samplers. With the samplers' mismatch off (b), +15.5 returns at 12 ps and its neighbours are 9 and 10 ps wide, close to the 11.0 ps step. With the lines' mismatch off (c), +15.5 returns but is only 5 ps wide against a 12.4 ps step, and +16.5 grows to 18 ps. Read against the step, the samplers alone put the count-16 edge (stage 15) about 6 ps low and the count-15 edge (stage 14) about 2 ps high, and the line mismatch of this sample closes the rest. This supports the sampler as the cause of the mid-line loss. Variant b turned off the input pair, tail and precharge devices together with the cross-coupled pair, so these scans do not show whether the cross-coupled devices (MXP, MXN, MYP, MYN) alone carry it. A mid-line scan with only those four quieted would show it, at about 50 conversions.

### CPU time

The ngspice CPU time of each deck, as the driver reads it:

| Deck | Conversions | CPU (s) | CPU a conversion (s) |
|---|---|---|---|
| a, zero | 103 | 421.2 | 4.09 |
| a, mid | 49 | 239.7 | 4.89 |
| b, zero | 103 | 733.3 | 7.12 |
| b, mid | 49 | 388.8 | 7.93 |
| c, zero | 103 | 633.4 | 6.15 |
| c, mid | 49 | 352.3 | 7.19 |
| d, zero | 33 | 182.7 | 5.54 |
| Check decks a, b0, c0, b, c, d | 18 | 110.1 | 4.8 to 8.2 |

Three decks ran side by side on a machine shared with other jobs. The copies that hold the draws add 300 transistors in b, 200 in c and 20 in d, which raises the cost of a conversion. Two earlier rounds of check decks with other probes (21 conversions, 123 CPU-s logged for 6 of their 7 decks) were discarded. In all, 528 conversions were simulated for this section.

## Steered converter

The diagnosis above placed the lost zero codes in the PFD's OR and AND gates, so the converter now steers START and STOP through identical gates from one mutex decision and samples each stage with a static latch (`doc/tdc.md`). In run T (`signoff sim signoff/kudriftclock.toml tdc --corner slow --samples 10`, schematic) nine of the ten slow samples have no missing code and sample 8 misses −17.5, in mid-line: one code in one sample, against 3 in 5 of 10 in attempt 3. Every sample keeps both zero codes, but they spread from 0.16 to 2.81 steps (`failure_tdc_zero_mismatch.md`). `tdc_missing_mismatch` stays in `signoff/pending` with this figure, as the fourth recorded attempt on it.
