# In-lock gain servo: design for review

This is a design, not built. Nothing in the RTL, the model or the benches implements it yet. Its first version was reviewed from the specification and the design alone, and this second version carries the fixes of that review (GS1 to GS11 in `design_review.rst`).

## The problem it solves

In TRACK the converter is a sign detector most of the time: the DCO's jitter at the detector is 0.2 to 0.5 ps against a TDC step of 6 to 11 ps, so almost every reading is ±½ (count 0). A ±½ reading moves the tracking bank by fixed steps (`BANG.PROP` = 132 and `BANG.INT` = 1, in 2^-11 tracking steps). The loop's gain is then the bang step times the sign detector's gain, about √(2/π)/σ for a Gaussian phase error of σ ps, times K_φ, the phase that one tracking step moves in one reference cycle (0.5 to 0.8 ps). σ follows the DCO's phase noise, the reference floor and the loop's own bandwidth, and K_φ follows K_fine, so the bandwidth moves with all of them:

- The `model` bench gives 1.25 to 1.71 MHz over the three corners at both temperature ends (run Z), against the specification's 1.0 to 2.2 MHz.
- With the slow transistors against the fast passives at −40 °C it gives 0.95 MHz, a miss; with the fast transistors against the slow passives at −40 °C, 1.91 MHz (`make crossings-passives`, revision 8893cbf).
- With the reference floor at −145 instead of −150 dBc/Hz it gives 0.64 MHz there, and at −160 dBc/Hz 2.26 MHz.
- On a die whose zero codes are narrow or missing (mismatch), count-1 readings (3 half steps) take most of the correction. Such a reading moves the code by (64·`ALPHA` + `BETA`)·3, 12 to 24 bang steps at the `ALPHA` of 8/16 to 16/16 that gain calibration wrote at the three corners (run K), so the loop there runs at many times its designed gain.

Gain calibration (GAINCAL) sets `ALPHA` and `BETA` from the measured G0 before TRACK, but those act only on readings of count 1 and more, and G0 says nothing of σ.

## What it does

In TRACK the logic adds a small pseudo-random dither to the tracking bank's sum, correlates it with the filter's own correction three cycles later, and moves one gain word `G` so that the measured loop gain near zero equals a target. `G` scales the part of the error path that acts as the phase detector: the bang steps of a ±½ reading and the step of a reading of count 1. The slope beyond count 1, which gain calibration set from G0 for large errors and frequency steps, is not scaled. The in-lock gain, and with it the bandwidth, then no longer depends on σ, K_fine, the step of the converter or the width of its zero codes.

### Signals, in the filter's units

All quantities are in 2^-11 tracking steps, as in `kdc_loop_filter`. S = 64·`ALPHA` + `BETA` with the register values (`ALPHA` has 4 fractional bits, so 64·`ALPHA` sits on the same scale as `BETA`).

- `u(n)`: the filter's unscaled proportional correction of cycle n, positive when it raises the code. For a ±½ reading it is ±`BANG.PROP`; for a count-1 reading (3 half steps) ±3·S; for |e| ≥ 5 half steps ±(3·S + S·(|e| − 3)). For a cycle without a valid reading it is 0.
- `d(n)`: one bit of a 15-bit maximal LFSR (x^15 + x^14 + 1, seed 1 after reset), taken as +1 or −1, advanced once a cycle in TRACK.
- `D`: the dither amplitude, `SERVO_DITHER.AMPLITUDE`, default 128 (1/16 tracking step).

### Error path with the gain word

| Reading | Step of the sum | Step of the integrator |
|---|---|---|
| ±½ | G·`BANG.PROP` | G·`BANG.INT` |
| count 1 (3 half steps) | G·3·S | G·3·S/128 |
| \|e\| ≥ 5 half steps | G·3·S + S·(\|e\| − 3) | G·3·S/128 + `BETA`·(\|e\| − 3) |

The count-1 integrator step is tied to its proportional step by 1/128, close to the bang path's 1/132, so a die that reads mostly count 1 has the same ratio of integral to proportional gain, and the same peaking, as one that reads ±½. On a normal die at G = 1 the count-1 steps differ from today's only in that integral share.

### Dither

The sum that the sigma-delta quantises becomes integral + residue + (scaled step) + D·d(n). The dither does not enter the integrator, so it has zero mean on the code. Its phase at the detector is a random walk of D·K_φ/2048 per cycle, about 0.04 ps, which the loop corrects like any other disturbance. The first-order sigma-delta passes its mean in the same cycle, because a residue spread uniformly over its range gives a carry with a probability of D/2048.

### Correlator

The bank word of cycle n changes the DCO's period from the next reference edge, the converter measures the phase at the edge after that, and the decoded reading is valid one cycle later, so d(n) first appears in u(n + 2). The loop's own answer to d(n) reaches u only at lag 4. The correlator therefore sums at lag L = 3 (`SERVO.LAG`, 2 to 4), where the whole first effect of d(n) is seen whether the bank word acts at lag 2, a fraction of a cycle late or at lag 3:

    A = −Σ u(n + L) · d(n)      over N = 2^13 cycles (65.5 µs), then restarts.

The minus sign makes A positive, because the correction opposes the dither. Every earlier dither bit is uncorrelated with d(n), so the expected sum is N·D·λ0, where λ0 is the unscaled gain near zero per cycle (corrected phase over disturbing phase, in reference-cycle units). The loop's gain is λ = G·λ0.

With latency 2, a ±½ path with an integral share of 1/132, the −3 dB bandwidth is 1.50 MHz at λ = 62/1024 = 0.0605, 1.0 MHz at 0.040 and 2.2 MHz at 0.0875, in the review's linear z-domain model of the loop. `SERVO.TARGET` resets to 62.

### Update

At the end of each window the logic compares G·A with λ*·N·D and moves G:

- G has 16 bits, 12 of them fractional (1/4096 to 15.9998), and resets to 4096 (1.0) with `rst_n` or when `CTRL.ENABLE` is cleared. It is kept when the sequencer leaves TRACK and re-enters it, so a die settles once.
- The step starts at G/8 and is halved at every reversal of the comparison's sign, down to G/64 (1.6 %), where it stays. `STATUS.SERVO_SETTLED` is set when the step first reaches G/64 and stays set until G is reset. A G that is reset, or a target or dither register that is written, starts the step again at G/8.
- G is clamped to 1 to 65535. A G at either end at two window ends in a row sets the sticky `STATUS.GAIN_LIMIT` (write 1 to clear). While it is set, LOCK is held low, and it stays low after G leaves the end until the bit is cleared.
- With `SERVO.ENABLE` clear, or with the target or the dither amplitude at 0, no dither is added and G holds its value.
- The comparison and the scaled steps G·`BANG.PROP`, G·`BANG.INT`, G·3·S and G·3·S/128 are computed by a shift-and-add in the 20 cycles after each window and registered, so the per-cycle error path keeps the one multiplier by |e| that it has today. The new steps take effect from cycle 20 of the next window, while that window already accumulates.

The estimate's scatter sets the window. With ±½ readings, u = ±132 and E[u·d] = 132·√(2/π)·a/σ with a = D·K_φ/2048, about 0.04 ps, and σ about 0.3 ps, so A/(N·D) scatters by about 14 % over 2^13 cycles at G = 1. The scatter grows with the G that a die needs, about 35 % at the −145 dBc/Hz floor. In the review's behavioural model, steps of 1.6 % held G within 5.9 % rms of its target on a normal die and 7.7 % at that floor, with 14 and 22 % of the windows more than 10 % off. The halving step takes G from 1 to 1/24 (a die that reads only count 1) in about 24 windows, 1.6 ms, and from 1 to 2 in about 6.

### Integral fraction

G·`BANG.INT` at G = 1/24 is 0.04 of an LSB today, so the integrator gains 12 fractional bits (30 bits in all). The sum takes the integrator truncated to 2^-11 and the scaled proportional step rounded to 2^-11, and the residue keeps its 11 bits. The drift window and the ratio calibration read the integrator's integer part, as today, never the dithered code.

### Lock

Lock is declared as today, after `LOCKCFG.CYCLES` cycles within `LOCKCFG.THRESHOLD` half steps (3), so a die that reads only ±3 locks. LOCK does not wait for the servo. `SERVO_SETTLED` tells software when the bandwidth holds its target, at most about 2 ms after the first TRACK.

### Registers

| Address | Register | Field | Bits | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0x38 | SERVO | ENABLE | 0 | rw | 1 | run the servo in TRACK; when 0, no dither is added and G holds |
| | | LAG | 3:1 | rw | 3 | lag of the correlation in cycles, 2 to 4 |
| | | TARGET | 15:8 | rw | 62 | λ*, the loop gain per cycle near zero, 10 fractional bits |
| 0x3C | SERVO_DITHER | AMPLITUDE | 9:0 | rw | 128 | D, 2^-11 tracking steps |
| 0x40 | SERVO_GAIN | G | 15:0 | ro | 4096 | the gain word, 12 fractional bits |
| 0x04 | STATUS | GAIN_LIMIT | 12 | w1c | 0 | G at an end at two window ends in a row |
| | | SERVO_SETTLED | 13 | ro | 0 | the servo's step has reached G/64 |

### Cases it must meet

- A normal die at each corner and temperature end, and at reference floors of −145 to −160 dBc/Hz: G settles and `loop_bw` and `loop_peaking` hold.
- A die with narrow zero codes, and one with both zero codes missing (every reading ±3 half steps): G settles near 1/12 to 1/24 without reaching its end, the bandwidth and peaking hold, a frequency step of four tracking steps stays inside the converter's range, and the jitter and spur rows hold with the dither included.
- A stuck sign (the converter reads one sign for ever): A stays near 0, G climbs to its end, `GAIN_LIMIT` sets and LOCK stays low until the bit is cleared.
- The estimate against an independent probe: in the model, a separate small random phase probe at the detector gives λ, and the correlator's λ̂ at lags 2 to 4 and bank-word delays of 0, ¼ and ½ cycle agree with it within 10 % at the default lag.
- A temperature ramp of 10 °C/ms with drift moves: the moves disturb u for a few cycles, uncorrelated with d; no cycle slip, `ramp_error` holds.
- The transistor check and the model on the same phase step run with the servo disabled and G at 1.

### What it costs

About 15 flip-flops of LFSR, a 32-bit correlator, a 13-bit window counter, the 16-bit G and four registered scaled steps, a 20-cycle shift-and-add, 12 more integrator bits and three registers. The dither adds a phase random walk of about 0.04 ps a cycle, 0.125 ps rms in quadrature in the review's behavioural model. The LFSR repeats every 32767 cycles, so its lines lie 3.8 kHz apart and each carries about 1/32767 of the dither's power.
