# Kicks that land at one phase

The width sweep reads the impulse sensitivity from kicks that are meant to land at phases spread over the cycle. In an early version the kicks were a fixed 3.6 ns apart plus a golden-ratio share of a period. At 4.22 GHz, 3.6 ns is 15.19 cycles, and that fraction cancelled the spread almost exactly, so all twelve kicks on each node landed within 0.5 rad of each other. The Fourier fit of the sensitivity then had nothing to hold it elsewhere in the cycle, and the point came out at -15 dBc/Hz.

The kicks are now placed a whole number of cycles apart, with the golden-ratio share added on top, so the spread no longer depends on the frequency. The Fourier fit also refuses samples that leave a gap wider than pi divided by the number of harmonics, so a clustered set of kicks stops the bench instead of giving a number. The test `test_fourier_fit_returns_known_coefficients` covers the refusal.
