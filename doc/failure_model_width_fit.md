# Phase noise against pair width does not follow N·√W + R/W

The width rule fits PN(W) = N·√W + R/W to the simulated phase noise of the pair and takes W* = (2R/N)^(2/3). In this DCO the flicker part does not fall as 1/W. It has a null near 79 µm at the slow corner and rises on both sides of it, and the white part rises about as W rather than √W. The fit over the `model` bench's widths (96.8 to 220 µm) therefore returns R = 0 and no finite W*, and the rows on the fit error (at most 1.5 dB) and on the position of W* (at least 10 % inside the sweep) are unmet. This note compares the sweep with the reference's conditions and records a sweep down to the start-up limit.

## The reference's condition

"Optimizing MOSFET Channel Width for Low Phase Noise in LC Oscillators" derives the R/W term in section III, for a pair at constant DC drain current with every other parameter held. Its equations (2) to (4) take the flicker drain current as C·gm² with the square law gm² = 2µC·(W/L)·I_d of equation (3), so that at constant I_d the flicker current does not depend on W. The 1/W then comes from the bias derivative of the device admittance, G′_IN − cot θ·B′_IN = K/W, the unnumbered relation after equation (4). The paper reports that relation from its own simulation (a power of W between 1 and 2) and does not derive it. Equation (5) gives the white current as √W at the same constant current, and equations (6) and (7) follow. The extracted text prints the exponent of equation (7) as 1/2; setting the derivative of equation (6) to zero gives 2/3, which the rule uses.

| Condition | Reference, section III | `model` bench sweep |
|---|---|---|
| Bias | constant DC drain current from a tail source | the tail reference is held for every width; in oscillation the ×25 mirror gave 2.26 to 2.39 mA from 96.8 to 220 µm at slow (105 °C) and 2.38 to 2.44 mA at typ with the ideal 100 µA source that these sweeps used |
| Overdrive | falls with W at constant current (not held) | falls with W; the pair is in moderate inversion (gm/I_d of 12 to 15 per volt at the balanced operating point, slow, 105 °C), not on the square law of equation (3) |
| Tank | "other parameters remaining constant" | retuned to 3.75 GHz at every width by the banks and, below about 100 µm, by bench trim capacitance, so ω0, L and Q stay as in the paper's N and R |

The tail currents were taken from the mean tail voltage over the four cycles before the first kick and the mirror's own output characteristic at that corner. The sweep therefore holds the paper's bias condition over the bench's range. It loses it only below about 90 µm at slow, where the narrower pair needs more gate voltage, the tail rises above 0.9 V and the mirror leaves saturation (2.17 mA at 79.2 µm, 2.02 mA at 68.6 µm, 1.40 mA at 59.8 µm).

## What the simulation shows

The flicker part was split into the devices' own flicker density and its upconversion, the cycle average of the effective impulse sensitivity normalised to its rms value. At slow the NMOS flicker density stays within 1.4 dB from 96.8 to 220 µm, as equation (4) expects. The upconversion does not follow K/W. It is 0.006 at 79.2 µm, 0.064 at 96.8 µm, 0.236 at 176 µm and 0.305 at 220 µm, and it rises again below 79.2 µm (0.056 at 68.6 µm). At typ it grows from 0.124 at 96.8 µm to 0.376 at 220 µm. The flicker part therefore has a null where the effective sensitivity's average changes sign, and no choice of K makes K/W follow it.

The white part does not follow √W either. At the phases where the sensitivity is large, the conducting NMOS device's white density rises by 2.1 to 2.7 dB from 96.8 to 176 µm (2.6 dB of width) at slow, because the conducting device sits near fixed terminal voltages in that part of the cycle. The pair's white part rises as W^1.1 from 96.8 to 176 µm and as W^1.3 from 96.8 to 220 µm.

The model takes each device's sensitivity as half the differential one and leaves out the common-mode part of the node sensitivity. Keeping the whole node sensitivity of outp and outn for each device makes the flicker part rise faster with width at typ (−127.32 to −114.19 dBc/Hz from 96.8 to 220 µm, against −128.28 to −117.78), so the omission does not hide an R/W term.

## Sweep to the start-up limit

`make width-sweep CORNER=slow` runs the `model` bench at slow with ten widths from 0.27 to 1.25 times the design width. It sets `MODEL_WIDTH_SCALES`, which only this target uses, and is not part of CI.

The run of this revision (schematic, slow corner: ss, 1.14 V, 105 °C) gave the points below. The tail current is taken as in the table above. It used 1613 CPU-seconds in ngspice.

| NMOS width (µm) | 47.5 | 52.8 | 59.8 | 68.6 | 79.2 | 96.8 | 123.2 | 149.6 | 176 | 220 |
|---|---|---|---|---|---|---|---|---|---|---|
| pair (dBc/Hz) | unsteady | −115.45 | −119.92 | −120.62 | −121.32 | −120.82 | −119.49 | −118.09 | −116.80 | −114.80 |
| white part | | −115.52 | −120.72 | −121.02 | −121.32 | −121.10 | −120.25 | −119.29 | −118.29 | −116.49 |
| flicker part | | −133.46 | −127.69 | −131.24 | −152.16 | −132.85 | −127.39 | −124.27 | −122.17 | −119.73 |
| tank loss | | −115.37 | −121.22 | −122.13 | −123.03 | −123.62 | −123.73 | −123.71 | −123.54 | −123.08 |
| ISF fit residual (%) | | 53.9 | 11.7 | 4.7 | 1.5 | 2.1 | 4.0 | 5.5 | 5.8 | 6.4 |
| tail current (mA) | | 1.05 | 1.40 | 2.02 | 2.17 | 2.26 | 2.32 | 2.35 | 2.37 | 2.39 |
| start-up ratio at −40 °C | 0.70 | 0.77 | 0.86 | 0.96 | 1.11 | 1.33 | 1.62 | 1.89 | 2.13 | 2.50 |
| start-up ratio at 105 °C | 1.00 | 1.09 | 1.20 | 1.33 | 1.50 | 1.76 | 2.06 | 2.34 | 2.57 | 2.91 |

At 47.5 µm the pair has no margin at 105 °C, and the kick transient still grows, so the bench leaves that width out and lists it. At 52.8 µm the amplitude has reached only 0.46 V before the kicks, against 0.71 to 0.76 V from 79.2 µm up, which is why its sensitivity fit leaves 54 % of residual, and its figures should not be trusted. The simulated pair noise is lowest at 79.2 µm (−121.32 dBc/Hz), where the flicker part has its null, and the pair and tank together are nearly flat from 79.2 to 96.8 µm (−119.08 and −118.99 dBc/Hz). That minimum needs a start-up ratio of 2, and it has 1.11 at −40 °C and 1.50 at 105 °C.

The bench fits all nine widths that oscillate. Every other run of three or more neighbouring points (28 spans) was fitted afterwards with the same code, and the table shows the telling ones.

| Span (µm) | Points | N | R | Fit error (dB) | W* (µm) | W* margin |
|---|---|---|---|---|---|---|
| 52.8 to 220 (the run) | 9 | 1.43e-13 | 1.33e-11 | 3.44 | 32.7 | −34 % (below) |
| 59.8 to 220 (residual under 20 %) | 8 | 1.42e-13 | 0 | 2.33 | none | |
| 96.8 to 220 (the CI sweep) | 5 | 1.52e-13 | 0 | 2.57 | none | |
| 52.8 to 176 | 8 | 8.6e-14 | 4.76e-11 | 2.71 | 107 | 41 % |
| 59.8 to 123.2 | 5 | 7.56e-14 | 1.79e-11 | 0.86 | 60.8 | 2 % |
| 68.6 to 149.6 | 5 | 1.03e-13 | 0 | 0.94 | none | |

Every span that fits within 1.5 dB has R = 0, or a W* outside it, or a W* 2 % from its end. The only span with W* at least 10 % inside (52.8 to 176 µm) misses the fit by 1.2 dB and leans on the unsettled 52.8 µm point.

`make width-sweep CORNER=typ` ran the same ten widths at the typical corner (tt, 1.2 V, 25 °C) and used 1888 CPU-seconds in ngspice. Every width oscillates there, and the mirror holds 2.23 to 2.44 mA over the whole sweep.

| NMOS width (µm) | 47.5 | 52.8 | 59.8 | 68.6 | 79.2 | 96.8 | 123.2 | 149.6 | 176 | 220 |
|---|---|---|---|---|---|---|---|---|---|---|
| pair (dBc/Hz) | −122.99 | −123.06 | −122.96 | −122.60 | −121.96 | −120.69 | −117.89 | −116.60 | −115.05 | −113.27 |
| white part | −123.30 | −123.17 | −122.96 | −122.70 | −122.28 | −121.53 | −119.70 | −118.53 | −117.04 | −115.17 |
| flicker part | −134.61 | −139.29 | −155.13 | −138.70 | −133.35 | −128.28 | −122.57 | −121.06 | −119.39 | −117.78 |
| start-up ratio (least) | 1.56 | 1.69 | 1.85 | 2.03 | 2.19 | 2.40 | 2.77 | 2.96 | 3.16 | 3.39 |

The flicker null moves to 59.8 µm and the pair noise is flat within 0.1 dB from 47.5 to 59.8 µm. The fit over all ten widths gives R = 0 and an error of 4.23 dB. Of the 36 spans of three or more neighbouring points, one meets both rows: 47.5 to 59.8 µm fits within 0.05 dB with W* = 49.9 µm, 21 % inside. Those widths start with a ratio of only 1.56 to 1.85, and at slow the narrowest of them does not oscillate steadily, so this span cannot set the width.

## The sweep with the real bias

The `model` bench now feeds the tail mirror from `kdc_bias` through the filter, as every other DCO deck does. The bias generator's current does not depend on the pair width, so the sweep still holds the tail reference constant, the reference's condition, but the tail current follows the bias generator over the corners: 1.97 mA at slow (105 °C), against 2.3 mA with the ideal source, and 3.41 mA at fast (−40 °C). A `signoff sim signoff/kudriftclock.toml model --corner slow` run of this revision (schematic) gave the points below.

| NMOS width (µm) | 96.8 | 123.2 | 149.6 | 176 | 220 |
|---|---|---|---|---|---|
| pair (dBc/Hz) | −121.20 | −120.52 | −119.63 | −118.71 | −117.12 |
| white part | −121.31 | −120.88 | −120.32 | −119.66 | −118.39 |
| flicker part | −137.27 | −131.53 | −127.92 | −125.79 | −123.05 |
| tank loss | −122.69 | −122.81 | −122.92 | −122.90 | −122.68 |
| start-up ratio at −40 °C | 1.32 | 1.57 | 1.81 | 2.03 | 2.36 |
| start-up ratio at 105 °C | 1.69 | 1.93 | 2.16 | 2.34 | 2.61 |

The lower current flattens the curve. The fit gives N = 1.01e-13 and R = 0 with an error of 1.17 dB, so `pn_fit` is met at slow, but the fitted curve still rises with width and has no W*. The start-up rule's width rises to 171.9 µm, and 176 µm lies 2.4 % above it. At fast the same run type gave a fit error of 4.23 dB with R = 0 (`--corner fast`).

## Design attempts

Three changes of the oscillator were tried on copies of the design, each swept at slow, typ and fast. The sweeps of these attempts held the tail reference with the ideal 100 µA source, as the sweeps above did, so they compare with the tables of the earlier sections.

| Attempt | Change | `pn_fit` slow / typ / fast (dB) | W* inside | Start-up width at slow | Pair and tank there (slow) |
|---|---|---|---|---|---|
| 1: coil ×k, tank capacitance and tail current /k | k = 2.9 and k = 4 | 3.31 (k = 2.9) and 2.95 (k = 4) / 3.58 / 5.11 | only with an unsettled point | 63.9 and 50.4 µm | −112.29 and −110.45 |
| 2: tail capacitor 5.4 pF | 60 × 60 µm MIM | 1.49 / 2.92 / 4.73 | no (R = 0) | 161.6 µm | −117.35 |
| 3: P/N ratio 1.5 | PMOS 264 µm | 1.63 / 3.96 / 4.71 | no (R = 0) | 188.3 µm | −116.76 |
| 3: channel length 0.18 µm | all four pair devices | 2.83 / 4.62 / 4.78 | no (R = 0) | 124.7 µm | −117.52 |

### Attempt 1: the coil's inductance against the tail current

The coil was raised by k, every bank capacitor, bank switch and MOS capacitor was made k times smaller (a few bank devices were already at the kit's minimum), the tail reference was set to 100 µA/k to hold the amplitude, and the pair was moved to 64 µm NMOS at k = 2.9 and 48 µm at k = 4. The fixed MIMs at C/k left the tank too large to reach 3.75 GHz at the widest width, so they were made smaller still (6.2 and 3.0 µm a side). The sweeps used about 139 CPU-minutes in ngspice.

| Variant | Corner | Fit error (dB) | W* | Start-up width (µm) | Flicker null (µm) | Pair and tank there (dBc/Hz) |
|---|---|---|---|---|---|---|
| k = 2.9 | slow | 3.31 | 18.6 µm, below the sweep | 63.9 | 33.9 | −112.29 |
| k = 4 | slow | 2.95 | 24.8 µm, 24 % inside, only with an unsettled 16.8 µm point (23 % fit residual) | 50.4 | 25.4 | −110.45 |
| k = 4 | typ | 3.58 | none (R = 0) | 26.8 | | −112.89 |
| k = 4 | fast | 5.11 | none (R = 0) | 24.3 | | −113.64 |

Both widths moved about as 1/k, and the start-up width stayed about twice the flicker null (2.04 in the design, 1.89 at k = 2.9, 1.98 at k = 4). A pair of width W/k at I/k has the current density of the original pair at W, so this change is an impedance scaling under which the phase-noise curve is the original one moved by k in width and in level, and W* and the start-up width keep their ratio. The spans that meet both fit rows at k = 4 do not overlap between the corners (20.6 to 48 µm at slow, 9.6 to 17.3 µm at fast), and every W* they give fails start-up. The tank's own part grows faster than 1/k (−123.5, −117.7 and −115.5 dBc/Hz at k = 1, 2.9 and 4 at slow), so the attempt costs 3.7 dB (k = 2.9) and 5.5 dB (k = 4) of phase noise at the start-up width.

### Attempt 2: a tail capacitor that holds the tail at 2f0

The tail MIM (20 × 20 µm, 0.6 pF, 35 Ω at 7.5 GHz) does not hold the tail against the PMOS pair's 31 Ω, so the tail swings by 43 mV peak to peak at slow (176 µm). It was raised to 40 × 40 µm (2.4 pF, 8.8 Ω) and to 60 × 60 µm (5.4 pF, 3.9 Ω), with every other device unchanged, which cut the swing to 19 and 10 mV. The sweeps called `model.sweep.run` from a driver, with widths added below the bench's to bracket the flicker null, and used about 94 CPU-minutes in ngspice. The figures below are for 60 × 60 µm.

| Corner | Widths (µm) | Fit error (dB) | R | Flicker null (µm) | Start-up width, both ends (µm) | Pair and tank there (dBc/Hz) |
|---|---|---|---|---|---|---|
| slow | 59.8 to 220 (8) | 1.49 (1.48 over 79.2 to 220) | 0 | about 79 | 161.6 | −117.35 |
| typ | 52.8 to 220 (9) | 2.92 | 0 | 68.6 | 67.0 | −121.05 |
| fast | 37.0 to 220 (12) | 4.73 | 0 | 47.5 | 43.1 | −122.83 |

Holding the tail lowers the white part at wide widths, which now rises as W^0.82 to W^0.97 at slow against W^1.09 to W^1.29 with 0.6 pF, and it lowers the flicker part at 176 µm by about 3 dB. At 40 × 40 µm the slow fit error was 1.65 dB. The curve still rises over every width that starts. At slow two spans meet both fit rows, 59.8 to 123.2 µm (W* 92.5 µm, 40 % inside) and 68.6 to 96.8 µm (W* 90.3 µm, 20 % inside), but both W* start with a ratio of only 1.3 to 1.4 at −40 °C, and the two lowest widths leave the mirror's saturation (1.67 and 2.08 mA). The start-up ratio does not depend on the tail capacitor, since the tail is a virtual ground for the differential admittance (2.109 and 2.548 at 176 µm with 0.6 pF and with 5.4 pF at the same tuning index). The larger capacitor makes the amplitude rise faster and overshoot a little more (0.807 V against 0.775 V), and it settles within 1 % 0.56 ns later. At the start-up width the pair and tank gain about 0.8 dB at slow, for 3600 µm² of MIM instead of 400 µm².

### Attempt 3: the P/N ratio, and a longer channel

The flicker null lies where the cycle average of each device's effective sensitivity changes sign, and the PMOS devices set the flicker part. The PMOS pair was set to 1.5 and to 2.5 times the NMOS width (264 and 440 µm at 176 µm NMOS), and, as a further variant, all four pair devices were given l = 0.18 µm at ratio 2. The sweeps covered 79.2 to 220 µm (six widths) through a driver and used about 112 CPU-minutes in ngspice.

| Variant | Fit error slow / typ / fast (dB) | R | Flicker null at slow (µm) | Start-up width at slow (µm) | Pair and tank there (dBc/Hz) | Frequency at a fixed code |
|---|---|---|---|---|---|---|
| ratio 2 (the design) | 2.45 / 4.50 / 3.69 (slow and typ over 79.2 to 220 µm from the sweeps above, fast over 96.8 to 220 µm from run O) | 0 | about 79 | 161.2 | −116.55 | |
| ratio 1.5 | 1.63 / 3.96 / 4.71 | 0 | about 95 | 188.3 | −116.76 | +115 to +123 MHz |
| ratio 2.5 | 3.02 / not run / not run | 0 | below 79.2 | 145.3 | −116.26 | −104 MHz |
| l = 0.18 µm, ratio 2 | 2.83 / 4.62 / 4.78 | 0 | about 57 to 61 | 124.7 | −117.52 | −120 MHz |

Ratio 1.5 moves the null up to about 95 µm and lowers the flicker part above it by 2.1 to 4.9 dB, and it is the only variant with a span that meets both fit rows: 79.2 to 123.2 µm fits within 0.52 dB with W* = 111 µm, 23 % inside. That W* starts with about 1.3 at −40 °C. Each device type's upconversion grows about linearly with width away from its sign change, so the flicker part goes as (W − W_null)² and rises on both sides of the null, and no P/N ratio or length turns it into R/W. Ratio 1.5 also needs a wider pair to start (188 µm) and leaves the fast corner 32 codes from the top of the banks.

### Which design is kept

No attempt meets `pn_fit` and `pn_min_inside` at every corner, and in every attempt the spans that put W* inside the sweep lie below the width that starts with a ratio of 2. The design keeps the ratio-2 pair at l = 0.13 µm and the 0.6 pF tail capacitor. The 5.4 pF tail capacitor would gain about 0.8 dB at slow and the longer channel about 1 dB, which would move no row, since `dco_pn` is met by 11.7 dB. Both rows stay pending, with the best figures above. The slow fit error of the design with the real bias, 1.17 dB, meets `pn_fit` there. All phase-noise figures in this note are estimates from simulated sensitivities and device noise, on the schematic.

## Result

No sweep of the design, and none of the three attempts, meets `pn_fit` and `pn_min_inside` at every corner. In every case the simulated flicker part has a null and rises on both sides of it, which the R/W form cannot follow, and the white part rises faster than √W. Every span that puts W* inside the sweep lies below the width that starts with a ratio of 2 at the cold end of the slow corner (1.14 V, −40 °C), so the design width follows the start-up rule whichever optimum you take. With `kdc_bias` in the sweep that width is 171.9 µm at slow, and the design's 176 µm lies 2.4 % above it.

Every figure here is an estimate from simulated impulse sensitivity and device noise of the schematic, since ngspice has no periodic noise analysis. Treat the fitted N and R as a summary of the swept points, not as a prediction outside them.
