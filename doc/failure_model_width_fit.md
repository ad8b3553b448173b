# Phase noise against pair width does not follow N·√W + R/W

The width rule fits PN(W) = N·√W + R/W to the simulated phase noise of the pair and takes W* = (2R/N)^(2/3). In this DCO the flicker part does not fall as 1/W. It has a null near 79 µm at the slow corner and rises on both sides of it, and the white part rises about as W rather than √W. The fit over the `model` bench's widths (96.8 to 220 µm) therefore returns R = 0 and no finite W*, and the rows on the fit error (at most 1.5 dB) and on the position of W* (at least 10 % inside the sweep) are unmet. This note compares the sweep with the reference's conditions and records a sweep down to the start-up limit.

## The reference's condition

"Optimizing MOSFET Channel Width for Low Phase Noise in LC Oscillators" derives the R/W term in section III, for a pair at constant DC drain current with every other parameter held. Its equations (2) to (4) take the flicker drain current as C·gm² with the square law gm² = 2µC·(W/L)·I_d of equation (3), so that at constant I_d the flicker current does not depend on W. The 1/W then comes from the bias derivative of the device admittance, G′_IN − cot θ·B′_IN = K/W, the unnumbered relation after equation (4). The paper reports that relation from its own simulation (a power of W between 1 and 2) and does not derive it. Equation (5) gives the white current as √W at the same constant current, and equations (6) and (7) follow. The extracted text prints the exponent of equation (7) as 1/2; setting the derivative of equation (6) to zero gives 2/3, which the rule uses.

| Condition | Reference, section III | `model` bench sweep |
|---|---|---|
| Bias | constant DC drain current from a tail source | the 100 µA tail reference is held for every width; in oscillation the ×25 mirror gives 2.26 to 2.39 mA from 96.8 to 220 µm at slow (105 °C) and 2.38 to 2.44 mA at typ |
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

## Result

No span of the slow points meets both rows, and the one typical span that does lies below the start-up limit of the rule. A bench change was not attempted, for two reasons. Over the bench's own range the sweep already holds the paper's constant-current condition, and the flicker part still rises with width there. Below that range a constant tail current cannot be held at 1.14 V with this mirror, and a sweep that held it would still contain the flicker null, which the R/W form cannot follow.

Every W* that lies inside its span, and the simulated minimum, fail start-up at the slow corner, so the design width follows the start-up rule whichever optimum you take. The start-up ratio is lowest at the cold end of the slow corner (1.14 V, −40 °C), and it reaches 2 at 161 µm NMOS with the clock buffer on the tank (the `model` bench at slow).

Every figure here is an estimate from simulated impulse sensitivity and device noise of the schematic, since ngspice has no periodic noise analysis. Treat the fitted N and R as a summary of the swept points, not as a prediction outside them.
