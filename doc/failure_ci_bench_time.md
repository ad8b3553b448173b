# CI ran past the benches' time-outs

The `.ci/run` of the first whole loop took two hours and ended SIGNOFF FAIL. The `model` bench at the typical corner had not finished after its 30 minutes, three times, so its rows had no value. The same design had passed through `.ci/run` in 52 minutes in an earlier session.

Cause: the machine ran ngspice about four times slower than when the budget was measured (the machine kind is the same; whether the host was is not known). The same TDC deck cost 7.8 CPU-seconds a conversion, against 1.78 in `failure_tdc_latch_kickback.md`, and the whole loop deck cost 18.9 CPU-seconds per simulated nanosecond at typ, against 4.3. A pure Python loop of 10^7 additions took 1.05 CPU-seconds, which gives later runs a yardstick. At that speed every bench ran far past the plan's budget:

- the TDC ramp took about an hour a run;
- the width sweep took up to 15 minutes a width with other runs beside it;
- the loop bench's TDC-step deck ran at a fixed 5 ps step and took 19 minutes with other runs beside it, and the loop bench as a whole passed its 40-minute time-out.

Fix, with each part checked on one bench at the typical corner:

- `tdc`: the ramp is first simulated every 6 ps. The 1 ps inputs are then simulated wherever two neighbouring points differ by two codes or more, across the sign change, and around each side's first and last code edge. Each of these stretches is preceded by the two 1 ps inputs before it, so its history is the 1 ps ramp's. Between two neighbours that differ by at most one code, every code between them was produced. The missing codes, step, range, skew and sign errors are therefore those of the full 1 ps ramp. A test holds this against a recorded full ramp. What a 6 ps point cannot see is a single wrong conversion between two coarse points that agree. At the typical corner it made 147 conversions where the full 1 ps ramp made 482, and both gave the same step, missing codes, range, sign errors, skew and conversion time.
- `model`: the static bank bits of the width sweep are held by bench sources instead of kit buffers. The drivers took half the kick transient's time and moved the frequency by 0.2 MHz and the impulse sensitivity by about 1 % at one width. The transient decks use the KLU solver, whose result differed from the default solver's by 2e-5 rad in phase step. The four widths after the first run side by side.
- `loop`: the TDC-step deck uses the `tdc` bench's time-step settings. The oscillator gains run two at a time. The transistor check and the settling run are independent, so they run side by side. A second start-phase run is made only after an acquisition move.
- The time-outs follow the measured costs: `tdc` 60, `loop` 120, `model` 40 and `dco` 30 minutes. In the `.ci/run` of this revision a loop run took about 70 minutes of wall time.

Result: the `.ci/run` of this revision took 111 minutes on 8 cores (708 CPU-minutes) and no bench reached its time-out. That is still well over the 45 minutes of the plan at this machine's speed. The TDC runs take 20 to 27 CPU-minutes each, against a budget of 5, and there are 13 of them.
