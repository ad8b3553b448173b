# TDC: a conversion costs about 7.5 CPU-seconds

A `tdc` run at the slow corner made 161 conversions in 1222 CPU-seconds (7.59 s a conversion, 22 minutes of wall time), and CI makes 13 such runs. The budget of the plan is 5 CPU-minutes a run. The deck was profiled to find where the time goes and whether a solver setting can remove it without moving the figures. It cannot, and the deck keeps its settings (`method=trap trtol=1 klu`, `.tran 1p ... 0 1n`).

## Where the time goes

The deck holds 874 PSP 103 transistors of the kit (427 NMOS, 447 PMOS, every one the quasi-static `psp103va` model, none in RF mode), 45 capacitors and 4 sources, which give 3086 equations. Of these transistors 700 are in the 20 stages. The scout deck of the typical run (3 conversions, 23 ns) gave these ngspice statistics (`rusage all`):

| Quantity | Value |
|---|---|
| accepted and rejected time points | 914 and 330 |
| Newton iterations | 4964 |
| device load time | 19.5 s |
| matrix factor and solve time | 0.62 s and 0.23 s |
| whole analysis | 23.1 s |

Device evaluation takes 93 % of the run, about 4.3 ms a Newton iteration, or 4.9 µs for each transistor. KLU factors the matrix in a small fraction of that. Every conversion needs about 300 accepted time points, 110 rejected ones and 1640 iterations. The accepted points lie in the 3 ns after the reference edge, while the START and STOP edges and then their falling edges run down the two lines, at an average step of 11 ps. The 5 ns of idle time take about 30 points, so neither the 1 ps print step nor the 1 ns maximum step costs anything. The cost is the number of edges that the lines make, times the cost of the kit's transistor model.

The kit gives every transistor its own model card, because the card depends on the geometry and on the mismatch draw. A hand-made chain of 200 inverters that shared one card ran 22 % faster than the kit's own instances, so the duplicated cards are not the main cost either, and they cannot be shared in a mismatch run.

## Solver settings

Each setting was run on the same netlist at typ with 12 conversions (inputs from -100 to +150 ps, two warm-ups), and held against a reference with tight tolerances (`trtol=1 reltol=1e-4 chgtol=1e-17`, 61.5 CPU-s a conversion). The error column is the largest error of the START-STOP interval at the last stage, which sets the step and the code edges. The CPU figures carry about 15 % of noise, because the machine was loaded by other runs.

| Options (`klu`, maximum step 1 ns) | CPU-s a conversion | Accepted / rejected points | START-STOP error, max / rms (ps) | Counts unlike the reference |
|---|---|---|---|---|
| `method=trap trtol=1` (the bench) | 7.52 | 3619 / 1292 | 2.75 / 1.30 | 1 of 12 |
| `method=trap trtol=2` | 5.95 | 2664 / 736 | 7.19 / 2.55 | 2 |
| `method=trap trtol=1 reltol=2e-3` | 6.43 | 2666 / 729 | 5.36 / 2.15 | 2 |
| `method=trap trtol=1 xmu=0.3` | 7.34 | 3394 / 1098 | 5.22 / 4.14 | 8 |
| `method=trap` (trtol 7) | 3.83 | 1475 / 268 | 42.9 / 19.3 | 8 |
| `method=trap chgtol=1e-15` | 7.94 | 3558 / 1215 | 2.90 / 1.54 | 1 |
| `method=trap chgtol=1e-16` | 11.6 | 5980 / 2311 | 1.55 / 0.90 | 1 |
| `method=trap trtol=3 chgtol=1e-15` | 11.4 | 5276 / 2041 | 2.14 / 1.05 | 1 |
| `method=trap trtol=15 chgtol=1e-16` | 8.81 | 4155 / 1372 | 8.05 / 3.19 | 2 |
| `method=gear` (trtol 7) | 5.89 | 2181 / 545 | 17.0 / 10.6 | 11 |
| `method=gear trtol=1` | 9.63 | 5164 / 2025 | 9.18 / 6.12 | 3 |

The loop's transistor decks run `method=trap` with a 5 ps maximum step, which the DCO needs. On the same 12 conversions that setting cost 26.0 CPU-s a conversion with no rejected point, and its START-STOP error was 0.44 ps (rms 0.32). The 5 ps grid is therefore accurate for the converter but 3.5 times dearer than the bench's setting, so the loop's TDC-step deck, which has no DCO, should keep `method=trap trtol=1 klu` with a 1 ns maximum step.

No setting is both cheaper and as accurate as the bench's own. With the default `trtol=7` the charge tolerance (`chgtol=1e-14`) is far larger than the charges of these small devices, and the line delays come out 100 to 150 ps long. `trtol=1` makes up for this, and so does a smaller `chgtol`, but only at the same cost or more. The settings that save 15 to 25 % move the START-STOP interval by 5 to 7 ps, which is most of a step, and `xmu=0.3` or Gear remove the zero code near the balance point altogether, because the samplers decide near balance there. Raising `itl4`, `abstol` or `vntol` changed neither the iterations nor the points. The zero codes react to the integration method, so you should repeat this comparison whenever a setting of the `tdc` deck changes.

## Result

The deck settings stay, so the cost is unchanged: 7.59 CPU-s a conversion and 1222 CPU-s for the slow run of this revision (`signoff sim ... tdc --corner slow --samples 0`, old and new deck alike). The limit of about 4 CPU-minutes for a slow run is not met. It would need 1.2 CPU-s a conversion at the 161 conversions that the ramp needs, and no setting comes near that without moving the code edges. A coarser first ramp saves little, because the 1 ps fill-in grows with the stride. A shorter reference period saves nothing, because the idle time is nearly free. The cost can fall only with fewer transistor evaluations: fewer transistors in a stage, or faster devices from the host.

## Coarse ramp spaced by the step

The coarse ramp is now spaced by three quarters of the scouted step, at least 6 ps, so the slow corner and its ten mismatch samples take 9 ps instead of 6 ps between coarse points. The 1 ps fill-in follows the same rule as before. On the same netlist at slow (`signoff sim ... tdc --corner slow --samples 0`, schematic) the run made 134 conversions instead of 161 and gave the same step (13.47 ps), missing codes (2), range (251.9 ps), sign errors (0) and skew (+13.0 ps). Three 1 ps intervals were filled, across the sign change and around each side's last code edge. The machine was loaded by other runs at the time, so that run's 11.2 CPU-s a conversion is not comparable with the 7.59 above. The typical and fast corners keep the 6 ps spacing, because their steps are below 8 ps.

A mismatch sample now converts three sign points a side beyond full scale (0.5, 1.5 and 3.9 ns) instead of thirteen, because the sample rows judge only the step and the missing codes, and the sign rows are held at the three corners with every point. That saves about twenty conversions in each of the ten slow samples.

## Fewer transistors a stage

The CI run needs fewer transistor evaluations, and every TDC deck and loop deck evaluates the converter's transistors at every time point. A stage had 35: the two lines (8) and the dummy load (2), the sense amplifier (11), two kit inverters that isolated the amplifier from the latch (4), a NOR hold latch of two kit gates (8) and an output inverter (2). The latch held the decision from the end of the STOP pulse, when the amplifier precharged, until the capture edge.

The amplifier now holds its own decision. Its four precharge devices take their gate from one line, `pre_n`, instead of the STOP tap. A new leaf cell, `kdc_tdc_precharge`, makes `pre_n` from the reference with a kit inverter, `sg13g2_dlygate4sd3_1` and a NAND. The precharge starts about 0.7 ns after the falling reference edge, which is the capture edge (0.73 ns at slow in a hand-run deck), and ends with the next rising reference edge, before the first STOP tap. The former isolation inverter on the deciding output drives `therm`, and the one on the other output stays as a matching load. The latch and the output inverter are gone, so a stage has 25 transistors and the converter 692 instead of 874 (−21 %).

What moved, and what was done about it (hand-run decks with the bench's functions, `signoff` headers, 14 conversions from −60 to +120 ps):

- The STOP line lost the four precharge gates and ran faster, so the step grew from 8.95 to 14.73 ps at typ and to 20.7 ps at slow. The second STOP inverter is now 0.94/1.4 µm instead of 1.3/2 µm, which puts the step back near 8 ps at typ and 12.3 ps at slow.
- The first version loaded the reference with its OR gate and delay cell, and the sign threshold moved by about 10 ps. The reference now sees one kit inverter, and the same inverter sits on the divider input as a dummy.
- Before, the amplifier's precharge devices were still partly on while the STOP tap rose, so they fought the evaluation and delayed the decision. Now they are off before the STOP tap arrives. The sampling instant moved earlier against START, and that put the zero codes back at slow: count 0 from −7.7 to +3.3 ps in the hand-run deck, where the old stage read count 1 from −48 to +52 ps.
- A decision near a threshold that the STOP pulse leaves unfinished resolves after the pulse through the PMOS pair. At slow, 5 ps from the stage-0 threshold, the deciding output settled at 0.49 V and the stage read 1 at the capture edge. Such a reading lies within a picosecond or two of the threshold, where any sampler is metastable.
- Tried and dropped: two weak keepers (0.15/0.5 µm NMOS) that would hold the decided output statically widened the zero code at slow to about −20 to +10 ps, and the operating point at fast failed; a MIM capacitor in place of the dummy gate load failed its operating point at typ; a long-channel first START inverter in place of the dummy load gave a step of 6.2 ps at typ against 12.9 ps at slow, which leaves too little range at fast.
- The held nodes float between the STOP pulse and the precharge, and two decks stopped on that. The `spur` deck now sets `rshunt=1e12`, and a `tdc` run sets it after a deck fails without it (`failure_tdc_floating_hold.md`).

In the hand-run decks, running beside each other on the same load, a conversion cost 5.5 to 5.8 CPU-s against 6.7 to 7.1 s for the old stage. The bench figures and CPU times are in the README. On the bench, the new stage meets `tdc_missing` at all three corners for the first time. Mismatch samples at slow still miss codes (`failure_tdc_mismatch_codes.md`, attempt 3).

## A shorter history before each 1 ps stretch

Each 1 ps stretch of the ramp was preceded by three conversions: an input 41 ps below its start, the input 1 ps below, and the lower coarse point itself, so that the samplers carried the history of a continuous ramp. With the samplers that hold their own decisions, a hand-run deck (the bench's functions and `signoff` headers, the nominal netlists) converted 25 inputs next to code edges, 10 at typ and 15 at slow, each after three histories: the bench's (41 ps below, then 1 ps below), 39 ps above then 1 ps below, and 40 ps above alone. The first two gave the same code at every input, so the conversion two back does not matter. The third differed once, at slow, 0.3 ps from stage 0's threshold on the negative side (−1.5 against −0.5), so the conversion just before does. Each stretch is now preceded by its lower coarse point alone, which gives its first 1 ps input the neighbour it has on the ramp. That saves two conversions a stretch, about a tenth of a mismatch sample's conversions.

## Mismatch samples at 2 ps before 1 ps

The ten slow mismatch samples make most of the bench's conversions, and half of each sample's conversions were the 1 ps stretches. A sample is judged only on its step and its missing codes, so it now converts each refined interval at a 2 ps pitch first. A code 2 ps wide or more always holds a point of that pitch. The 1 ps input is then converted only in the 2 ps gaps where the code jumps by two or more, the sign changes, or a first or last code edge lies, each after the 2 ps point below it. The sign points beyond the ramp are left out of a sample, because the sign rows are held at the three corners.

The slow corner and its samples were run this way with `signoff sim signoff/kudriftclock.toml tdc --corner slow` (schematic, sample 8 stopped before it finished). Against the earlier run of the same netlist with 1 ps stretches:

| Sample | Conversions, 1 ps stretches | Conversions, 2 ps then 1 ps | Step (ps) | Missing codes |
|---|---|---|---|---|
| 1 | 130 | 103 | 11.61 → 11.70 | 2 → 2 |
| 2 | 173 | 121 | 11.97 → 11.97 | 0 → 0 |
| 3 | 199 | 129 | 13.40 → 13.33 | 0 → 0 |
| 4 | 189 | 129 | 10.88 → 10.82 | 0 → 0 |
| 5 | 200 | 136 | 11.88 → 11.88 | 0 → 0 |
| 6 | 177 | 123 | 11.48 → 11.42 | 2 → 2 |
| 7 | 129 | 101 | 11.40 → 11.40 | 3 → 3 |
| 9 | 151 | 107 | 13.03 → 13.08 | 2 → 2 |
| 10 | 200 | 134 | 11.70 → 11.70 | 0 → 0 |

The earlier counts also hold three conversions of history before each stretch and eight sign points, and those account for about a third of the saving. The missing codes are the same in every sample, and the steps differ by at most 0.09 ps, because a first or last code edge can lie 1 ps away where a reading breaks the order of the codes.

The same method was also run at the slow corner itself, and it is not used there. The 1 ps stretch across the sign change had read count 1 at −2.6 ps between two readings of count 0, next to stage 0's threshold, and that reading sets the first code edge. The 2 ps pitch did not convert that input, so the step came out 12.21 instead of 12.37 ps and the skew +7.3 instead of +11.8 ps. A reading out of order just beyond full scale counts as a sign error in the same way. The corners, which the sign, range and skew rows judge, keep every 1 ps input of their stretches. `tests/test_tdc_measure.py` holds both fills against a recorded 1 ps ramp and checks that the two-level fill does not look for such a reading.
