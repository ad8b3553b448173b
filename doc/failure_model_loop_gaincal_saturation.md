# Gain calibration pairs that saturate the TDC

Gain calibration puts ±32 tracking steps on the held code for 8 cycles and reads the change of e, which is 8·32·G0 TDC steps. The pair is dropped when any reading saturates, at 20 steps. The measured tracking step is about 0.3 MHz, not the plan's 120 kHz, so G0 = |K_fine|·T_ref / (f0·t_TDC) is 2 to 3 times the nominal 0.032, and 8·32·G0 reaches the full scale once G0 exceeds about 0.075 (less the error that the pair starts from).

| Case | K_fine | t_TDC | G0 | 8·32·G0 | Result |
|---|---|---|---|---|---|
| typical, `model` bench decks | −305 kHz | 8.69 ps | 0.075 | 19.2 steps | calibrated, α 12/16, β 9/1024 |
| typical, `spur` bench deck | −322 kHz | 7.71 ps | 0.083 | 21.4 steps | every pair saturates, `cal_fail` |
| fast, `model` bench decks | −312 kHz | 6.70 ps | 0.099 | 25.4 steps | every pair saturates, `cal_fail` |

With `cal_fail` the loop keeps α = 28/16 and β = 20/1024, so g is 1.75·G0 (0.17 at fast) instead of 0.056, and the linear bandwidth at fast is 7.4 MHz. Every case above comes from the model with parameters from that corner's decks. The `model` bench cases were run outside `signoff` with the corner's header and netlist, and the `spur` case through `signoff sim`.

Fixed in the logic, and the model follows it. The pulse is now ±16 steps, so a half moves e by 8·16·G0 TDC steps (15.4 steps at G0 = 0.12), and the bounds sit at 0.3 to 3 times a nominal G0 of 0.087. On the recorded corner parameters of `tests/cases/corner_parameters.json` (G0 0.082, 0.054 and 0.087 at typ, slow and fast) the model's calibration keeps every pair and measures 0.083, 0.057 and 0.087, without `cal_fail`.
