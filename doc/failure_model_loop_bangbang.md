# Loop bandwidth of the quantised loop at a 1 ps input

The `loop_bw` and `loop_peaking` rows take the bandwidth of the quantised loop after gain calibration, from a 1 ps sinusoidal phase modulation of the reference. With the filter that scaled every reading by α and β, the typical corner's measured parameters (K_fine −305 kHz, t_TDC 8.69 ps, G0 0.075) gave α = 12/16 and β = 9/1024 after calibration. The linear z-domain loop then had 1.58 MHz and 1.19 dB of peaking, as sized, but the time-domain run of the quantised loop gave 7.6 MHz and 3.7 dB (three seeds within 0.06 MHz).

The cause is the TDC's step. In lock the phase error is well below one step, so the mid-rise TDC reads ±1 half step whatever the error and acts as a sign detector. Its gain for a small input is about (t_TDC / 2) / σ_x, several times the linear t_TDC⁻¹ that gain calibration assumes. Calibration cannot see this, because its pulses drive the error across many codes, where the TDC is linear. With the old filter the response depended on the input's size, as a describing function does:

| Modulation | Bandwidth | Peaking |
|---|---|---|
| 1 ps | 7.6 MHz | 3.7 dB |
| 3 ps | 3.3 MHz | 2.0 dB |
| 10 ps | 1.36 MHz | 1.2 dB |

Lower gains did not help on their own. With α from 12 down to 1 the 1 ps bandwidth stayed at 7.9 MHz, because the tracking code then toggled between two neighbouring codes and the phase slewed at one tracking step per cycle.

## Fix

The logic now gives a ±½ reading fixed steps from the `BANG` register (2 on the integrator and 150 on the sum, in 2^-11 tracking steps) that calibration never scales, and it quantises the sum with a sigma-delta residue, so the code dithers and its mean follows the sum to a fraction of a step. The model's filter is bit-true to `rtl/kdc_loop_filter.sv` and is checked against the bit-true reference of `tests/test_rtl_filter.py`.

The figures below come from `pll_figures.figures` on the recorded corner parameters of `tests/cases/corner_parameters.json` (DCO noise −116 dBc/Hz), not from a corner run of the `model` bench. The old filter on the same table also failed gain calibration at typ and fast, because its ±32-step pulses moved the error by 8·32·G0 ≈ 21 TDC steps, beyond the 20 stages.

| Corner | Old filter | `BANG` steps and dither | Linear loop, calibrated gains |
|---|---|---|---|
| typ | 14.5 MHz, 5.7 dB (`cal_fail`) | 1.58 MHz, 1.03 dB | 1.58 MHz, 1.16 dB |
| slow | 12.2 MHz, 2.1 dB | 1.57 MHz, 1.05 dB | 1.53 MHz, 1.22 dB |
| fast | 15.0 MHz, 4.4 dB (`cal_fail`) | 1.27 MHz, 1.24 dB | 1.54 MHz, 1.30 dB |

Seeds 22 and 23 move the bandwidth by less than 0.02 MHz and the peaking by less than 0.03 dB. The integrated jitter (an estimate from simulated sensitivities and device noise) fell from 1.22, 0.66 and 0.99 ps to 0.25, 0.24 and 0.23 ps at typ, slow and fast. Fixed.
