# Bias noise through the DCO's tail

The DCO's tail device mirrors the 100 µA reference of `kdc_bias` by 25 into the pair. Its noise
current, and the noise of the reference and of the mirror's diode, reach the tank through the
pushing of the tail current, which the `model` bench now measures at every corner (about
−23.5 MHz/mA at slow, 105 °C). The phase-noise row was first judged on a deck that held the tail
reference with an ideal 100 µA source and counted only the pair and the tank, so it left this
path out.

## The failure

A deck of `kdc_bias` and the tail cell with the tail held at 0.38 V below vdd (slow, 105 °C) was
run with the filter bypassed, which is the mirror as it was before the filter. Its short-circuit
noise into the tail at 1 MHz was 599 pA/√Hz, mostly the mirror's diode and the bias generator's
devices. Through the pushing that alone is −100.0 dBc/Hz, above the −104 dBc/Hz of `dco_pn`. The
same deck with the filter in place gave 53 pA/√Hz.

## The fix

The tail device's gate now has an RC low-pass in its own leaf, `kdc_dco_tail`: a `rhigh` resistor
of about 400 kΩ from the diode to the gate and 10 pF of `cap_cmim` from the gate to vdd. The
capacitor is tied to vdd so that supply noise moves the gate and the source alike. The resistor's
own noise falls as 1/(R·C²), so the filter was sized on R·C² (4.1e-17 Ω·F² at typ), not on its
corner (about 40 kHz). A kit NMOS across the resistor, driven by the logic's `bias_fast`, bypasses
the filter from reset through band search and acquisition, because the filter's time constant
(2.4 to 6.7 µs over the corners) is longer than the search.

With the filter the resistor's thermal noise is about as large as the tail device's own noise at
1 MHz, and each is about 12 % of the DCO's whole phase noise at slow. A capacitor three times as
large would gain about 0.5 dB in all, so the 10 pF stays.

## What the short decks carry

Every transistor deck that measures a frequency starts from a DC operating point with the filter
switch open. When the DCO starts, its tail falls from its DC point to its mean in oscillation
(0.97 V to 0.75 V at slow, 105 °C, in the width sweep's tuning deck), and the tail device's
gate capacitance pulls the filtered gate down with it by 5.1 mV. The filter holds that step for
its whole time constant, so through the decks' 12 to 90 ns the tail carries about 3.6 % more
current than it does once the gate has settled, and the frequency reads about 1.7 MHz low. Every
short deck, the loop's transistor check included, carries the same offset, so the measured gains
and the presets agree with each other. On the chip the sequencer keeps the switch closed while the
DCO starts, and the step settles through it within about 50 ns.
