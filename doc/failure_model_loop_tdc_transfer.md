# Loop model settled faster than the settling run

In the `.ci/run` of revision 3038267 the loop model and the transistor settling run disagreed by 21.5, 30.1 and 15.2 % of the phase step at typ, slow and fast, against the 20 % of `model_agree`. The model reached each phase error several cycles earlier than the settling run, and the gap grew to about 14 ps near cycle 25 at typ and 20 ps at slow.

## Cause

There were two causes, and the second was the larger.

- The logic drops the comparison of the divider's first edge after release (`measure_valid` in `rtl/kdc_ctrl.sv`). The settling run compares from that edge, so its first correction reaches the DCO one cycle later than in the model, which used the reading of the first compared edge.
- The model read the converter with its mean step, fitted over ±140 ps by `model.loop.tdc_transfer`. The logic's decoded readings in the settling run were one to two codes lower than that step gives at 40 to 70 ps. At slow the first phase error of 72 ps was read as 4.5 half steps where the mean step (10.79 ps) gives 6.5. The same deck's 29 conversions show why. The transistor converter's first code is much wider than its mean step. At slow, where the zero codes are missing, count 1 reads from about −44 to +46 ps at the pins, and at typ the positive count 1 spans about 20 ps. The loop's proportional correction is therefore smaller than the model's until the error is well inside the linear range.

## Fix

The model now drops the first reading in the loop bench's comparison (`first_reading=False` of `step_response`), and both the `model` and the `loop` benches give it the converter's measured transfer from the TDC deck that they already run (`tdc_points`, see `doc/model.md`). Nothing in the circuits or the logic changed.

## Result

Both changes were applied to the settling runs and TDC decks that the `.ci/run` of 3038267 recorded, with the codes, gains and DCO gains that its loop bench printed (run outside `signoff`):

| Model | typ | slow | fast |
|---|---|---|---|
| mean step, first reading kept (that run's `agree_pct`) | 21.5 % | 30.1 % | 15.2 % |
| mean step, first reading dropped | 18.7 % | 28.3 % | 13.1 % |
| measured transfer, first reading dropped | 11.4 % | 8.4 % | 6.9 % |

The measured transfer also moves the `model` bench's figures, computed the same way from that run's recorded parameters. The gain calibration now measures G0 = 0.054, 0.042 and 0.083 at typ, slow and fast instead of 0.074, 0.057 and 0.102, because its ±16 step pulses stay mostly inside the wide first code, so it sets α = 17, 21 and 11 (16ths). The bandwidth (1.40, 1.33 and 1.40 MHz), peaking (1.13, 1.19 and 1.15 dB) and jitter estimate (0.236, 0.221 and 0.271 ps) hardly change.

The temperature ramp showed that its peak error had come from the start, not from the ramp. Ratio calibration ends on a settle that counts readings of ±3 half steps as quiet, so with the wide first code it left the phase 29 ps off at slow, which TRACK pulled in within about 30 cycles. With the uniform step the same exit had sat near 11 ps, and that was the 13.1 ps that the row showed at slow. The ramp now starts after 1024 cycles of TRACK at −40 °C, and `ratiocal_exit_error_ps` prints the exit error on its own (14.4, 28.9 and 8.8 ps). The ramp's peak error is then 15.8, 3.6 and 3.3 ps. At typ it comes from the three acquisition moves, where the measured ratio (10.6 steps a unit) is about 0.4 step short of the modelled one.

The `.ci/run` of revision 520ad5a, which carries these changes, gave `agree_pct` = 13.1, 7.8 and 6.2 % and `ramp_error_ps` = 16.0, 4.2 and 3.3 ps at typ, slow and fast. These differ a little from the table above, because those figures used the parameters as run D printed them, rounded to four or five digits.
