# Idle tones of the tracking bank in lock

In lock the TDC reads ±1 half step almost every cycle, so the tracking code toggles among two or three neighbouring codes in a pattern whose period is set by where the target frequency lies between two codes. With no noise the pattern repeats exactly and its energy sits in tones between about 3 and 13 MHz. The `spur` bench turns that pattern into FM sidebands with the measured K_fine and takes the worst tone over eight positions of the target, an eighth of a code apart.

At the typical corner (`signoff sim` of the `spur` bench) the deck measured K_fine −322 kHz and t_TDC 7.71 ps, gain calibration failed there (`failure_model_loop_gaincal_saturation.md`), and the worst tone is −35.4 dBc at 9.4 MHz. With the `model` bench's typical parameters (K_fine −305 kHz at 3.75 GHz, t_TDC 8.69 ps), where calibration gives α 12/16 and β 9/1024, the worst tone is −38.6 dBc at 2.5 MHz (model run outside `signoff`). Both miss the specification's −40 dBc. The tone scales with K_fine, which is 2.5 times the plan's 120 kHz. Scaled by K_fine alone, a step of 120 kHz would lower it by about 8 dB.

The noise-free pattern is the worst case. With the DCO's white-FM noise at −116 dBc/Hz added to the same model run (one position of the target), the pattern no longer repeats and the largest spectral peak (flat-top window, 7.6 kHz bins) falls to about −50 dBc. That figure is not printed by the bench, because its noise level does not come from the bench's own decks.

## Fix

The tracking code is now the first-order sigma-delta quantisation of the filter's sum, and a ±½ reading moves the filter by the fixed `BANG` steps (`doc/logic.md`). The code then dithers among neighbours every cycle, which moves the pattern's energy to higher offsets and spreads it. With the same recorded parameters as above (model run outside `signoff`, noise-free pattern, worst over the eight target positions) the worst tone fell to −53.2, −53.1 and −52.8 dBc at typ (K_fine −305 kHz, 8.69 ps), slow (−286 kHz, 10.79 ps) and fast (−312 kHz, 6.70 ps), at 11.7 to 12.8 MHz. The tone at f_ref itself is below −158 dBc there. In `signoff sim` of the `spur` bench at each corner, with the deck's `trtol=1` of that revision, `ref_spur_dbc` was −52.5, −52.7 and −50.6 dBc at typ, slow and fast, set by the pattern at 6.4, 4.4 and 10.3 MHz. The coupled tone at f_ref is −59.7, −63.7 and −60.1 dBc.
