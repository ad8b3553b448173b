# The width sweep took 18 CPU-minutes a corner

The `model` bench sweeps five pair widths at each corner. Every width gets two to four tuning transients of 12 ns, one kick transient of 87.6 ns (a 12 ns start, then 20 kicks 3.6 ns apart), one `.noise` deck with 64 one-point analyses (four devices at 16 bias points) and nine operating-point and AC decks for the start-up ratio. The bench gets one core from signoff, but it ran four widths side by side, and at the typical corner the sweep cost 1097 CPU-seconds in ngspice. The same bench must also measure the oscillator gains and the TDC step and run the phase-domain model, so the sweep must stay near 15 CPU-minutes a corner.

## Where the time went

A copy of the design width's kick deck was run by hand at the typical corner with `rusage`. It took 150 s for 33,100 time points, which is the 2.67 ps cap of 100 steps a cycle, with three Newton iterations each and only three rejected points. Of the 150 s, 108 s went into loading the matrix (the PSP devices of the pair, banks and clock buffer) and 27 s into factoring it with KLU. Only three vectors are stored, so the output costs nothing. In the sweep itself a width took about 190 s: 140 s in the kick transient, 15 to 20 s for each tuning transient, 1 s for the `.noise` deck and about 1 s for each of the nine small decks. KLU stays on the transients only, because it breaks `.noise`.

## Fix

- The widths run one after another, so the bench keeps to its one core.
- Tuning and kick transients run at 50 steps a cycle. At the same tuning index the pair's phase noise moved by 0.04 dB at the design width and by 0.05 dB at 149.6 µm (typical corner), and by 0.11 dB at 96.8 µm (slow corner), each from a hand-run deck. The kick transient then needs 21,200 time points and 69,000 iterations instead of 99,900.
- The design width is tuned first and every other width starts its tuning from an index extrapolated from the two nearest widths already tuned. From the third width on the guesses land within 7 indices, but the tuner still takes three or four runs to settle on the nearest index, so this saves little.

Two more cuts were tried on the hand-run deck and rejected because they move the figures. Kicks 2.4 ns apart would save another 30 % of the kick transient, but the pair's phase noise at the design width moved by 0.21 dB and its flicker part by 0.27 dB. A shorter start does not work either, because at the typical corner the amplitude and the tail voltage still drift at 12 ns.

## Result

| Corner | Run | CPU in ngspice | pn_1mhz_dbc | fit_error_db | width_rule_pct | startup_design |
|---|---|---|---|---|---|---|
| typ | before, widths one after another | 1097 s | −114.54 | 3.95 | not printed | 3.16 |
| typ | after | 834 s | −114.60 | 3.95 | not printed | 3.16 |
| slow | before, `.ci/run`, four widths side by side | about 20 min | −115.9 | 2.35 | 8.9 | 2.13 |
| slow | after | 876 s | −115.96 | 2.57 | 9.2 | 2.13 |
| fast | after | 913 s | −112.99 | 3.69 | not printed | 3.45 |

The typical rows and the "after" rows come from `signoff sim signoff/kudriftclock.toml model --corner typ` (or `slow`, `fast`) on the schematic, on a machine shared with other runs, so a width took 150 to 290 s of wall time. The typical "before" run used the previous decks with the widths one after another, so its CPU time is that of the four-way run without the contention. The slow "before" row is the `.ci/run` recorded in the README, whose CPU time was only estimated. That run gave a fit error of 3.64 dB at fast. At typ and fast the start-up rule is not printed, because the narrowest width already starts with a ratio of 2.4 (2.7 at fast). Every phase-noise figure is an estimate from simulated impulse sensitivity and device noise.

| NMOS width (µm) | 96.8 | 123.2 | 149.6 | 176 | 220 |
|---|---|---|---|---|---|
| typ pair, before (dBc/Hz) | −120.66 | −117.91 | −116.30 | −114.99 | −113.32 |
| typ pair, after | −120.69 | −117.89 | −116.60 | −115.05 | −113.27 |
| typ white part, before | −121.51 | −119.73 | −118.30 | −117.00 | −115.21 |
| typ white part, after | −121.53 | −119.70 | −118.53 | −117.04 | −115.17 |
| typ flicker part, before | −128.16 | −122.58 | −120.61 | −119.28 | −117.85 |
| typ flicker part, after | −128.28 | −122.57 | −121.06 | −119.39 | −117.78 |
| typ start-up ratio (least), before | 2.40 | 2.77 | 2.99 | 3.16 | 3.39 |
| typ start-up ratio (least), after | 2.40 | 2.77 | 2.96 | 3.16 | 3.39 |
| slow pair, before | −120.60 | −119.50 | −118.11 | −116.76 | −114.85 |
| slow pair, after | −120.82 | −119.49 | −118.09 | −116.80 | −114.80 |
| slow white part, before | −121.03 | −120.27 | −119.30 | −118.26 | −116.54 |
| slow white part, after | −121.10 | −120.25 | −119.29 | −118.29 | −116.49 |
| slow flicker part, before | −130.90 | −127.38 | −124.30 | −122.11 | −119.77 |
| slow flicker part, after | −132.85 | −127.39 | −124.27 | −122.17 | −119.73 |
| slow start-up ratio at −40 °C, before | 1.35 | 1.62 | 1.88 | 2.13 | 2.49 |
| slow start-up ratio at −40 °C, after | 1.33 | 1.62 | 1.89 | 2.13 | 2.50 |

Two points moved by more than 0.1 dB. At typ and 149.6 µm the pair moved by 0.3 dB, and the time step is not the cause. At 50 steps a cycle the oscillator runs about 2 MHz lower, so the tuner picked index 223 instead of 226 and the bank state differs. The hand-run kick deck at index 226 and 50 steps gives −116.24 dBc/Hz against −116.30. At slow and 96.8 µm the pair moved by 0.22 dB. There the flicker part sits close to its null, where it is most sensitive to the waveform. The hand-run kick deck at the same index (263) gives −120.71 dBc/Hz at 100 steps against −120.82 at 50, so half of the shift is the time step and half is the bank state. This point sets the largest fit error at slow, which is why fit_error_db moved from 2.35 to 2.57 dB. A change of a few tuning indices moves a point by up to 0.3 dB, which is the scatter of the method.
