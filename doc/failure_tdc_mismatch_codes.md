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
