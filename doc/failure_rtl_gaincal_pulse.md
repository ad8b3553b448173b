# Gain calibration saturated at typ and fast, and failed good dies at the band top

The gain calibration was planned with pulses of ±32 tracking steps for 8 cycles and with bounds of 0.3 to 3 times a nominal G0 of 0.032 (TDC steps per tracking step per cycle). Both numbers assumed a tracking step of about 120 kHz. The `dco` bench measures 0.29 to 0.37 MHz at the corners' own temperatures, so G0 is 0.055 (slow), 0.082 (typ) and 0.087 (fast) at the codes where the loop locks. It reaches 0.113 at the top of the coarse range, where df/dC is steeper.

A pulse pair moves e by 2·2·8·32·G0 half steps for ±32 steps, so each half moved it by 42 to 45 half steps at typ and fast. The TDC saturates at 41, so every pair was discarded and `CAL_FAIL` was set on a good die. At the top band (target between codes 0 and 1) G0 = 0.113 also lies above the old upper bound of 0.096. The logic bench showed both: `cal_fail` in `band_top` at typ and fast with the old bounds.

Fix: the pulse is ±16 steps, which moves e by 256·G0 half steps, 29 at the top band at typ and fast, inside the TDC range with margin for the ±3 half steps left by SETTLE. The bounds are 0.3 to 3 times G0 = 0.087, the value at typ from the `dco` and `tdc` benches, that is 0.026 to 0.26. The default gains (`ALPHA` 28, `BETA` 20) are unchanged, so SETTLE runs at g = 0.10 to 0.20 per cycle, two to three and a half times the target, which settles in the bench at every corner. The Python loop model must use the same pulse and bounds (`CalSteps` and `NominalG0` in `rtl/kdc_sequencer.sv`).

With the fix, the logic bench measures G0 within 4 % of the plant's at every corner and band end, and the `cal_fail` case (a TDC step five times the design's, G0 = 0.011 to 0.018) still sets `CAL_FAIL`.
