Design review
=============

The plan was reviewed before design work by reading it against the requirements, with concrete
failing cases and no circuit simulation. The table below keeps each fault, its severity, the fix
that the design carries, and the test or run that covers it today. "Not built yet" means that the
part which the fix lives in is still on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The PFD resets long before the capture edge, so the logic would see the error's size
       with no sign; in band search the PFD is idle at capture.
     - blocks the design
     - ``kdc_tdc`` holds ``sign`` in a balanced mutual-exclusion latch and ``done`` in a latch,
       both valid past the capture edge; the decode uses them.
     - ``tdc`` bench: ``sign_errors`` beyond full scale and ``missing_codes`` across zero;
       ``loop`` bench: ``sign_errors``. The ``logic`` bench runs band search, acquisition and
       relock through saturated readings (``done`` low at capture, read as 20 stages) at every
       corner.
   * - DR2
     - A magnitude-only zero code is two steps wide, so the phase walks a triangle of 17 to
       28 ps.
     - breaks jitter rows
     - Mid-rise decode e = sign·(count + ½); the ``tdc`` bench prints the START/STOP skew.
     - ``tdc`` bench ``skew_ps``; ``loop`` bench ``hold_error_ps`` and ``hold_pp_ps``;
       ``model`` bench ``jitter_ps`` from a time-domain run of the quantised loop.
   * - DR3
     - Sizing the gain from the open-loop crossover with one cycle of latency puts the
       bandwidth near the 2.2 MHz edge.
     - breaks ``loop_bw``
     - g ≈ 0.056 and g_i ≈ 6.6e-4 from the z-domain relation with two cycles of latency;
       β has 10 fractional bits.
     - ``model`` bench ``bw_mhz`` and ``peaking_db`` at every corner, after the model's own
       gain calibration; ``tests/test_pll_model.py`` holds the bandwidth routine to a known
       first-order answer.
   * - DR4
     - Gain calibration straight after acquisition overranges the TDC and can restart band
       search for ever.
     - breaks ``loop_bw``
     - SETTLE before GAINCAL, four pairs of ±16 steps for 8 cycles, saturated pairs dropped,
       G0 bounded to 0.3 to 3 times 0.087, loss of lock masked. The pulse is ±16, not ±32,
       because the measured tracking step is about three times the plan's and ±32 saturated
       every pair at typ and fast.
     - ``logic`` bench: cold start at every corner (G0 within 4 % of the plant's), the
       ``cal_fail`` case with a TDC step five times the design's, and reset in mid-calibration;
       ``model`` bench ``bw_mhz`` after calibration.
   * - DR5
     - Falling-edge capture followed by the whole filter in half a cycle misses setup at the
       slow corner.
     - breaks ``flow_setup``
     - Capture flip-flops with no logic before them, retimed on the rising edge; the filter
       has a whole cycle and the latency is two cycles.
     - ``tests/test_rtl.py`` checks the two-cycle latency. The flow's slack is not built yet
       (``flow_*`` rows pending).
   * - DR6
     - A five-trial search ends at code 0 untested and reports ``band_fail`` on a good die.
     - blocks the design at slow
     - ACQUIRE always runs at the chosen code, end codes included; ``band_fail`` only after the
       acquisition bank sits at an end or ACQUIRE times out twice.
     - ``logic`` bench: target between codes 0 and 1 at slow and near code 31 at every corner,
       and a DCO that cannot reach the band, which must set ``band_fail`` and never lock.
   * - DR7
     - Sixteen acquisition units cannot cover a coarse step plus the heating drift at slow.
     - breaks ``ramp_slips``
     - 48 unary acquisition units of about 3 MHz; ``drift_limit`` at an end.
     - ``dco`` bench prints each bank's gain; ``model`` bench ``ramp_slips`` and
       ``ramp_error_ps`` over −40 to 105 °C at 10 °C/ms with the corner's measured gains and
       drift; ``logic`` bench ramp case with a stretch at 10 °C/ms.
   * - DR8
     - A 4 mA tail drives the tank above its headroom and pushes the tail into triode.
     - costs margin
     - Tail about 2.5 mA, bias flat over temperature, pair in moderate inversion.
     - ``dco`` bench ``amplitude_v``, ``tail_vsd_v`` and ``startup_ratio``.
   * - DR9
     - The runs overrun CI, and a loop bench that repeats the width sweep has too little time.
     - costs margin
     - ``loop`` measures only the DCO gains and the TDC step; its cost per simulated
       nanosecond is measured and recorded.
     - ``loop`` bench ``cpu_s_per_ns`` and ``projected_settle_min``; the README records each
       bench's CPU time and the run's wall time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Nothing fixes when ``div`` first rises after its reset is released, so band search can
       start from a 4 ns bias and settle up to 77 MHz high, outside the acquisition range.
     - blocks band search
     - The divider's reset state puts its first rising edge a fixed delay after release, and
       the ``div`` bench prints that delay; band search must budget the remaining bias and the
       model must use the measured delay.
     - ``div`` bench ``release_delay_ps``. Band search skips two comparisons after release and
       votes over 48 signs, reading "fast" at 8 early signs, so the delay shifts the decision by
       7.7 to 12.4 MHz (0.45 to 0.53 coarse steps) and the chosen code is at most one off.
       ``logic`` bench cases with 0.69 and 1.11 ns at every corner.
   * - R2-2
     - In lock the error is about 1 ps rms against a 13.5 ps step, so the TDC acts as a sign
       detector and the effective proportional gain is several times the linear one; the linear
       model then passes ``loop_bw`` and ``loop_peaking`` while the real loop misses them.
     - breaks ``loop_bw`` and ``loop_peaking``
     - Take both rows from a time-domain run of the quantised loop with a 1 ps input, and weight
       the two ±½ codes down from that result.
     - ``model`` bench ``bw_mhz`` and ``peaking_db`` from the quantised loop with a 1 ps
       reference modulation. The case was confirmed there (7.6 MHz and 3.7 dB at typ with the
       first filter), and lowering α alone did not help because the integer tracking code then
       slews one step a cycle. The fix has two parts: a ±½ reading moves the filter by fixed
       steps from the ``BANG`` register (now 132 and 1 in 2^-11 tracking steps, CR1), which
       calibration does not scale, and the tracking code is the first-order sigma-delta
       quantisation of the filter's sum. ``tests/test_rtl_filter.py`` holds the RTL to a
       bit-true reference. Since CR1 both rows come from the running loop with no test signal.

Review of the built loop
------------------------

The built loop was reviewed against the requirements after its first whole CI run. The rows
below are the items on the DCO's bias, phase noise, width and clock buffer, and on the two changes
that the first fix proposal brought with it (AR1 and AR2).

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR8
     - The phase-noise row's deck fed the tail mirror from an ideal 100 µA source and counted
       only the pair and the tank. The ×25 mirror passes the bias generator's noise power ×625
       to the tail, and the tail current pushes the frequency. With ``kdc_bias`` and no filter
       the tail's short-circuit noise at 1 MHz is 599 pA/√Hz at slow (105 °C), which through the
       measured pushing of −23.5 MHz/mA gives −100.0 dBc/Hz on its own.
     - breaks ``dco_pn``
     - An RC low-pass on the tail gate in the new leaf ``kdc_dco_tail`` (``rhigh`` of about
       400 kΩ, four 40 × 40 µm ``cap_cmim`` to vdd, 10 pF), with a kit NMOS switch across the
       resistor. ``kdc_bias`` is in every deck that gives a DCO figure, the width sweep included.
       ``dco_pn`` is judged on pair, tank, tail, tail near 2f0, bias and filter resistor together.
     - ``model`` bench at every corner: ``pn_1mhz_dbc`` and its parts ``pn_pair_1mhz_dbc``,
       ``pn_tank_1mhz_dbc``, ``pn_tail_1mhz_dbc``, ``pn_tail2f0_1mhz_dbc``,
       ``pn_bias_1mhz_dbc``, ``pn_filter_1mhz_dbc``, with ``tail_push_mhz_per_ma`` and
       ``supply_push_mhz_per_v``. ``tests/test_tail_noise.py``.
   * - BR9
     - Only the width was moved before the two fit rows were called out of reach.
     - leaves ``pn_fit`` and ``pn_min_inside`` unproven
     - Three recorded design attempts (the coil's inductance against the tail current, a tail
       capacitor that holds the tail at 2f0, and the P/N ratio), each with its sweep, fit and
       start-up ratios.
     - ``doc/failure_model_width_fit.md``, runs named there.
   * - BR10
     - No bench exercised the bias generator's start-up: every deck starts from a DC point at
       full supply.
     - untested start-up
     - The ``bias`` bench ramps the supply at −40 and 105 °C at every corner, through
       ``kdc_bias``, the filter and the mirror to the tail, with the switch closed as the
       sequencer holds it and opened later.
     - ``bias`` bench ``settle_us`` (row ``bias_settle``, at most 1.0 µs), ``tail_ma_*``,
       ``release_step_pct_*``.
   * - BR11
     - The clock rows were measured with 0.4 and 0.6 V a side, above the DCO's 0.33 V at slow
       (105 °C), and the duty cycle had no mismatch run.
     - breaks ``clkbuf_duty`` margin
     - The ``clkbuf`` bench takes duty and rise with the buffer on the real tank, and a
       10-sample mismatch run at slow holds the duty cycle.
     - ``clkbuf`` bench ``duty_pct``, ``rise_ps``, ``tank_swing_v``; row
       ``clkbuf_duty_mismatch``.
   * - AR1
     - Below the filter's corner the series resistor's own noise reaches the tail gate; its part
       goes as 1/(R·C²), so 1 pF with 1.6 MΩ is worse than no filter.
     - breaks ``dco_pn`` again
     - Sized by R·C²: 4.1e-17 Ω·F² at typ (2.1e-17 to 7.1e-17 over the corners), the capacitor
       tied to vdd, the resistor's part printed, and the drop across the resistor (gate leakage
       of the tail device) read at every corner.
     - ``model`` bench ``pn_filter_1mhz_dbc``, ``filter_ohm``, ``filter_drop_mv``,
       ``filter_leak_na``.
   * - AR2
     - A filter of microseconds is slower than band search, so a good die enabled early would
       search with a settling tail and could set ``BAND_FAIL``.
     - false ``band_fail``
     - ``bias_fast`` from the logic closes the switch from reset through WAIT, BAND and ACQUIRE
       and opens it on entering SETTLE. WAIT counts 128 readings that prove a divider edge
       (1.02 µs), with the banks at their top frequency, and times out into ``BAND_FAIL`` after
       512 cycles.
     - ``logic`` bench cases ``early_enable`` and ``dead_dco`` at every corner, and its check of
       ``bias_fast`` against the state on every cycle; ``bias`` bench ``settle_us``.

Review of the filtered bias and the noise budget
------------------------------------------------

The design of the filter, the sequencer's wait, the noise budget, the bias bench, the clock
buffer at the real swing and the width attempts was reviewed before it was built, from the
requirements and the design alone. The reviewer checked the numbers by hand and with single-device
kit decks.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B13-1
     - Scaling the coil by k, every tank capacitance by 1/k and the tail current by 1/k is a pure
       impedance scaling: a pair of width W/k at I/k has the current density of the old pair at
       W, so PN_new(W) = k·PN_old(kW). W* and the start-up width both fall by k, and their ratio
       does not move.
     - leaves ``pn_fit`` and ``pn_min_inside`` unproven
     - The attempt was run at k = 2.9 and k = 4 and showed the scaling: both widths moved about
       as 1/k and the start-up width stayed about twice the flicker null. A change of current
       density at a fixed tank was not run; the third attempt moved the P/N ratio and the
       channel length instead.
     - ``doc/failure_model_width_fit.md``, attempt 1.
   * - B13-2
     - With the filter the resistor's thermal noise is as large as the tail device's own noise
       at 1 MHz, so the filter gains about 10 dB on the tail current, not the 28 dB that its
       corner suggests.
     - weakens ``dco_pn`` margin
     - Measured and kept: the filter's part and the tail's part are each about 12 % of the
       whole phase noise at slow, so a 30 pF capacitor would gain about 0.5 dB in all for three
       times the area. At fast they are 36 % and 21 % of the whole (−110.86 and −113.21
       against −106.37 dBc/Hz in run R), and 30 pF would gain about 1.6 dB there on the
       filter's part alone. The tail's part also holds the mirror diode and the switch, whose
       noise the larger capacitor filters too, so the gain there is nearer 2.1 dB; neither
       figure was simulated. The row is printed but not judged at fast.
     - ``model`` bench ``pn_filter_1mhz_dbc`` and ``pn_tail_1mhz_dbc`` at every corner.
   * - B13-3
     - The tail device's noise near 2f0 reaches the tank through the tail node, and the budget
       read the tail only at 1 MHz.
     - weakens ``dco_pn`` margin
     - A part for it: twelve charge kicks into the tail node give its impulse sensitivity, and
       its variance over the cycle times the tail's short-circuit noise at 7.5 GHz gives the part.
       The cycle average is left out, because the pushing already holds it.
     - ``model`` bench ``pn_tail2f0_1mhz_dbc``, ``tail_noise_2f0_pa`` and
       ``tail_isf_mean_mhz_per_ma`` (against ``tail_push_mhz_per_ma``).
   * - B13-4
     - With the switch open, a 100 mV tail step moves the gate by about 1.5 % of the step
       through the tail device's Cgd, and that decays only with R·C (2.4 to 6.7 µs). When the
       DCO starts, the tail moves from its DC point to its mean in oscillation, so a wait sized
       on a bench with a fixed tail misses it.
     - weakens band search timing
     - The switch stays closed through BAND and ACQUIRE and opens on entering SETTLE, so the
       start-up step settles through the switch. The bias bench steps the tail by 100 mV after
       the supply ramp and holds it at 0.30 V below vdd, near the least in oscillation. Short
       decks that start from a DC point keep the switch open and carry the undecayed step.
     - ``bias`` bench ``settle_us`` with the tail step; the short-deck offset is noted in
       ``doc/failure_dco_bias_noise.md``.
   * - B13-5
     - The added runs had no CPU figure, and CI was already 56 to 58 minutes.
     - weakens the CI time
     - Each added run's CPU time is measured and listed in the README's CPU table.
     - README, CPU table of run R.

Review of the converter around zero
-----------------------------------

The design of the converter that replaced the sense-amplifier stage was reviewed before it was
built, by a reviewer who had no part in it and was given only the requirements and the design
description of the time (a NOR and a NAND of ``up`` and ``dn`` for START and STOP, each through
one inverter, and the precharged arbiter sampler of ``doc/tdc.md``). The review worked failing
cases by hand, with no simulation. Its first finding was also found at the same time in the
prototype decks, and it changed the design: START and STOP now come from one mutex decision
through identical gates. The items of the design review of the built loop that this converter
answers (BR1 to BR4, AR3) are listed with the review's own (Z1 to Z7).

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - With START and STOP from a NOR and a NAND of ``up`` and ``dn``, the NOR speeds up and the
       NAND slows down when both edges arrive together, so START gains and STOP loses against
       a large input. Prototype decks at typ measured START−STOP of −7.7 ps at zero input
       against +6.5 ps of offset at ±30 ps. Count 1 then spans two to four steps and the zero
       codes shrink to a picosecond or vanish.
     - blocks the design
     - No OR and AND in the timing path. The mutex's grants steer the two edges, delayed by
       six inverters each, through two AND-OR-INVERT gates of the same transistors
       (``kdc_tdc_steer``). Each gate input has its own driver, so the state of the other gate
       cannot load the later edge.
     - ``tdc`` bench ``zero_neg_lsb``, ``zero_pos_lsb``, ``narrow_code_lsb`` and
       ``wide_code_lsb`` at every corner and slow mismatch sample (rows ``tdc_zero_neg``,
       ``tdc_zero_pos``, ``tdc_code_narrow``, ``tdc_code_wide`` and their mismatch rows).
   * - Z2
     - The precharge ends with the reference edge, and the first taps follow it by a few gate
       delays (estimated 135 against 170 ps at slow), so a stage whose taps both arrive during
       the precharge decides by mismatch.
     - must fix
     - Measured rather than estimated: the precharge ends 630 ps (typ) and 880 ps (slow) before
       the steered START reaches stage 0, because the steering delay adds to the PFD's. A divider
       edge that leads by more than that reaches stage 0's START tap during the precharge, while
       its STOP tap, from the reference, still comes after it, so the stage reads START first as
       it should.
     - ``tdc`` bench ``sign_errors`` and ``missing_codes`` with inputs out to ±3.9 ns.
   * - Z3
     - The grants fall at the PFD's reset, long before the capture edge, and nothing in the
       description held the sign. A mutex offset against a narrow zero code could read −1½ for
       a positive input.
     - must fix
     - The sign is held in a latch that the window opens (``kdc_tdc_mutex``, as before). Count and
       sign come from the same decision, so inputs between the mutex's flip and true balance are
       steered the other way and read count 0 with the mutex's sign, and the transfer stays
       monotonic across zero.
     - ``tdc`` bench ``sign_errors`` and the zero-code widths at every corner and sample.
   * - Z4
     - The precharge started about 0.33 ns after the capture edge at fast, while the capture
       flip-flops sit behind the logic's clock tree.
     - must fix
     - A second long kit delay cell in ``kdc_tdc_precharge``: the outputs hold about twice as long
       after the capture edge. The clock tree's delay is checked when the logic goes through the
       flow, which is not built yet.
     - Not covered yet: the flow's rows are pending.
   * - Z5
     - The sampler's two sides could see different loads, and a tap's load could depend on the
       decision.
     - watch
     - ``b`` drives the same kit inverter as ``a``. Both tap NMOS pull their own series node down
       when their tap rises, whichever side has won, so the load on a tap does not depend on the
       decision.
     - ``tdc`` bench ``narrow_code_lsb``, ``wide_code_lsb`` and ``missing_codes`` at the corners
       and on the ten slow mismatch samples.
   * - Z6
     - A decision still open when the taps fall could fall back to 0.
     - watch
     - The hold NMOS keep a node that has crossed its inverter's threshold, and the taps stay high
       for about 180 ps after STOP rises at typ. A conversion whose output sits between 0.2 and
       0.8 vdd at the capture edge is counted as failed.
     - ``tdc`` bench ``failed_conversions`` (rows ``tdc_failed`` and ``tdc_failed_mismatch``).
   * - Z7
     - In lock the detector reads only ±½, a bang-bang detector, and a die without zero codes
       runs a limit cycle.
     - watch
     - The model shows the loop on the narrowest zero codes that the rows allow and on a die with
       both zero codes missing (``doc/loop_weak_die.md``). The gain in lock is the subject of the
       gain servo, which is not built yet.
     - ``python3 -m model.weak_die`` and ``tests/test_weak_die.py``.
   * - BR1
     - Samples 1, 7 and 9 at slow lost both zero codes, so every reading in lock was ±3/2 and the
       loop ran a triangle with a tone near −31 dBc while LOCK stayed high.
     - breaks ``jitter`` and ``ref_spur`` on 3 of 10 dies
     - The diagnosis of sample 7 (``doc/failure_tdc_mismatch_codes.md``) placed the lost zero codes
       in the PFD's OR and AND gates. The steering cell replaces them, and the zero codes are
       bounded on every sample.
     - ``tdc_missing_mismatch``, ``tdc_zero_neg_mismatch`` and ``tdc_zero_pos_mismatch`` on 10
       slow samples; the model's case of a die with both zero codes missing
       (``doc/loop_weak_die.md``).
   * - BR2
     - START passed two more inverters than STOP, a fixed delay standing in for the sampler's
       decision time, so the zero codes moved with the corner, and count 1 was three to four steps
       wide.
     - breaks ``tdc_missing`` by grid luck
     - No fixed delay: both edges pass the same gates, and the zero codes are set by stage 0's
       vernier pair as every other code is. Every code edge inside the range is bisected at the
       corners, so no code is met by where the ramp's grid falls.
     - ``tdc`` bench ``zero_neg_lsb``, ``zero_pos_lsb``, ``narrow_code_lsb`` and
       ``wide_code_lsb`` at every corner.
   * - BR3
     - The sampler raced START against its own output and froze an unfinished decision when the
       STOP pulse ended.
     - breaks ``tdc_missing_mismatch``
     - Diagnosed on sample 7 with mismatch off on the samplers, then on the lines: the lost mid-line
       code came mostly from the samplers. The new sampler is a latch whose decision is static
       once taken, with no aperture offset by construction.
     - ``tdc_missing_mismatch`` and ``tdc_code_narrow_mismatch`` on 10 slow samples.
   * - BR4
     - The bench read every output at vdd/2, so a frozen half decision read as a clean bit.
     - hides BR2 and BR3
     - An output between 0.2 and 0.8 vdd at the capture edge is a failed conversion, counted over
       every conversion that a run makes.
     - ``tdc`` bench ``failed_conversions`` at every corner and sample;
       ``tests/test_tdc_measure.py`` holds the count to a waveform with an output parked at vdd/2.
   * - AR3
     - An extra unsampled stage ahead of stage 0 adds a step, or keeps the START-delay residual.
     - the planned repair fails
     - No extra stage and no fixed START delay. The samplers have zero aperture by construction,
       and the edges are steered through identical gates.
     - ``tdc`` bench zero-code widths at every corner and sample.

Review of the steered converter and the quiet bias
--------------------------------------------------

The converter with the steering cell and static samplers, the DCO's tail filter with its bypass
switch, the bias bench and the sequencer's WAIT state were reviewed by two reviewers with no part
in them, who read the schematics, benches, logic and notes and ran short decks of their own. The
table keeps each item with what the design carries now. "Open" items are not built yet and stay
with the loop's bandwidth, phase-noise and bias work that comes next.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - In lock the detector is a sign, so the bandwidth follows the bang steps over the jitter at
       the detector; a 1 ps tone reads it low, and slow misses 2.2 MHz as the loop runs.
     - breaks ``loop_bw`` at slow
     - ``model`` takes bandwidth and peaking from the cross-spectrum of the reference's noise to
       the output of the running loop, with the DCO's noise solved out, at both temperature ends
       of every corner with the tracking step measured at each end, and prints the bandwidth at
       −145, −155 and −160 dBc/Hz. ``BANG`` was retuned to 132 and 1 (``doc/model.md``). The
       servo that makes the gain independent of the floor is not built.
     - ``model`` ``bw_mhz`` and ``peaking_db``; known-answer tests of the small-signal routine on
       first-order and second-order loops driven by white noise (``tests/test_pll_model.py``).
   * - CR2
     - For inputs within about 10 fs of balance at −40 °C no grant had come when the PFD dropped
       ``up`` and ``dn``, and a runt grant could launch pulses that die in the lines.
     - full-scale kick in lock
     - The PFD's reset starts from (up·dn)·(g_up + g_dn), so no request is withdrawn before its
       grant (``kdc_tdc_pfd``, ``doc/failure_tdc_reset_before_grant.md``). The count comes from
       the thermometer alone (CR3), so a conversion that dies in the lines reads the stages it
       passed. ``doc/tdc.md`` holds the front end across the flip from 30 ps to 1 fs at slow,
       −40 °C and 105 °C and corrects how much input sees the mutex.
     - ``make mutex`` (``benches/mutex.py``, outside CI, recorded in ``doc/tdc.md``); logic bench
       case with a runt conversion.
   * - CR3
     - STOP leaves the line about 2.9 ns after the later edge, so some input beyond full scale
       always put ``done`` on the capture edge, and the decode read ``done``.
     - a failed conversion on every die
     - The logic, the loop bench, the spur bench and the ``tdc`` bench decode sign·(count + ½)
       from the thermometer alone. ``done`` is the status bit ``STATUS.TDC_DONE`` behind a
       two-flop synchroniser. ``failed_conversions`` counts thermometer and sign outputs only,
       and ``done_midlevel`` is printed beside it.
     - ``tdc_failed`` and ``tdc_failed_mismatch``; ``make tdc-collision`` at slow (every 5 ps
       across the collision, recorded in ``doc/tdc.md``); logic bench case with ``done`` moving at
       the capture edge. The collision scan at fast, 105 °C and 1.14 V was not run.
   * - CR4
     - The width rows saw 4 to 6 of the 40 codes in a mismatch sample, and the bench cost about
       200 of the run's CPU-minutes.
     - bench passes a bad die
     - Every code edge is one stage's threshold on one side. The bench bisects each stage's bit
       on both sides, the zero region and stages 0 to 3 in a front-end deck cut from the product
       netlist, the rest in the whole converter, each from the tap lead of the nearest conversion.
       Every corner and sample measures all 40 codes. The review's shortcut (the negative side
       from the shift of count 1) missed mid-line edges by 2.5 ps at slow, so it was not kept
       (``doc/failure_tdc_edge_bench.md``). The bench's cost stays over the 100 CPU-minutes that
       the review asked for. A version that bisected one side only projected to about 213
       CPU-minutes, but its derived edges lay up to 2.8 ps off, so it was not taken (same note).
     - ``tdc`` bench at every corner and sample; comparison with the bench before at slow in
       ``doc/tdc.md``. The comparison on sample 8 and a ``make tdc-scan`` of one sample were not
       run.
   * - CR5
     - Per zero code at slow the START−STOP offset has a spread of about half a step, so about one
       zero code in six falls under half a step.
     - zero codes below half a step on one die in six
     - Open. Two vernier lines fed straight from ``up`` and ``dn`` are not built; the mismatch
       rows stay pending with their attempts (``doc/failure_tdc_zero_mismatch.md``).
     - Not covered yet.
   * - CR6
     - The supply pushing is left out of ``pn_1mhz_dbc``.
     - ``dco_pn`` holds only on a noiseless supply
     - The DCO's supply must meet 10 nV/√Hz at 1 MHz (``SUPPLY_NOISE``). The supply part, the
       measured supply pushing at that density, is printed and added to the sum. The pushing is
       not lowered, because bank gate levels of their own or a tail deeper in saturation would
       move the range, start-up and gain rows (``doc/failure_dco_bias_noise.md``).
     - ``model`` bench ``pn_supply_1mhz_dbc``, ``supply_noise_nv`` and ``pn_1mhz_dbc``;
       ``tests/test_tail_noise.py``.
   * - CR7
     - Every short deck starts with the tail gate about 5 mV off its in-lock value.
     - every short deck off the in-lock state
     - The ``dco`` bench's tuning transient holds ``bias_fast`` high for its first 100 ns and
       prints the offset of an open-switch start at mid code. The ``model`` bench's decks keep
       the open start, since a hold in each would make that bench about four times as long,
       and carry the printed offset.
     - ``dco`` bench ``kick_offset_mhz`` at every corner and temperature end;
       ``tests/test_dco_bench.py``.
   * - CR8
     - WAIT's time-out set ``BAND_FAIL`` on a good die whose supply rose 5 µs after ENABLE, and
       one bit stood for a dead DCO and for no band.
     - false ``BAND_FAIL``
     - WAIT has no time-out of its own. 32768 cycles without a reading that proves a divider edge
       set ``DCO_DEAD``. SETTLE counts its returns to BAND, and the fourth in a row sets
       ``SETTLE_FAIL`` (BR13).
     - logic bench cases with the DCO starting 5 µs and 100 µs after ENABLE and with a DCO that
       never settles.
   * - CR9
     - Manual mode kept the bias filter bypassed, so open-loop phase noise could not be measured.
     - open-loop noise not measurable on silicon
     - In manual mode ``bias_fast`` falls after the 128-cycle wait (``doc/logic.md``).
     - logic bench case for manual mode.
   * - CR10
     - The whole run took 92.8 minutes, set by the fast ``loop`` run, whose transistor check
       stopped and was solved again.
     - CI past 60 minutes
     - The ``loop`` bench runs its settling and check chains side by side when it has two cores,
       but ``signoff`` gives a command bench one core and has no setting for more, so in CI they
       still run one after another (pending row ``loop_two_cores``). The cause of the fast
       check's stop was not found in eight hand-run variants
       (``doc/failure_loop_check_timestep.md``), and the retry ladder stays.
     - The README's CPU table from the whole clean-clone run (run Z: 98.0 minutes, 718
       CPU-minutes, no loop check stopped, CI still past 60 minutes, pending row ``ci_time``).

Review of the in-lock gain servo
--------------------------------

The design of the in-lock gain servo (``doc/gain_servo.md``, first version) was reviewed before
it was built, by a reviewer with no part in it who was given only the requirements and the design.
The reviewer worked each case by hand and with a behavioural model of its own, written from the
design text (a reference-cycle loop with a DCO random walk of 0.15 ps a cycle, white detector noise
of 0.14 to 0.8 ps for floors of −160 to −145 dBc/Hz, a TDC step of 8 ps, the first-order
sigma-delta, the LFSR and the update as written, fixed seeds, about 3 CPU-minutes). Every number
below comes from that review, not from a run of the project. The second version of the design
carries each fix. Nothing of the servo is built yet, so no run covers any item.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - GS1
     - The correction opposes the dither, so the sum of u(n + 2)·d(n) is negative. As written, G
       stepped up in every window and reached its end after 18 windows on a normal die.
     - ``GAIN_LIMIT`` and no lock on every die
     - A = −Σ u(n + L)·d(n). A case on a normal die checks the settled G.
     - Not built yet.
   * - GS2
     - The lag of 2 was asserted. At a true latency of 1, a bank word half a cycle late and a
       latency of 3, the lag-2 estimate read 0.87 to 0.91, 0.50 to 0.53 and 0.02 of the true gain.
     - bandwidth of 2.2 to 6 MHz, or G at its end
     - Lag 3 by default (``SERVO.LAG``, 2 to 4), which read 0.89 to 1.02 of the true gain over
       the same four cases. A model case compares the estimate with an independent phase probe.
     - Not built yet.
   * - GS3
     - λ* = 77/1024 gives 1.87 MHz, not 1.5, with latency 2 and the bang path's integral share.
     - 2.2 MHz within 18 %
     - λ* = 62/1024 (1.50 MHz). The limits of 1.0 and 2.2 MHz lie at λ = 0.040 and 0.0875.
     - Not built yet.
   * - GS4
     - G also scaled the slope that gain calibration set, so on a die with no zero code
       (G = 8/128) a frequency step of two tracking steps gave 94 ps of phase error and four steps
       352 ps, a cycle slip.
     - breaks ``ramp_error`` and lock on a weak die
     - G scales the bang steps and the count-1 step only. The slope beyond count 1 stays as
       calibrated.
     - Not built yet.
   * - GS5
     - For count-1 readings the integral share was ``BETA``/(64·``ALPHA`` + ``BETA``), 1/33 to
       1/65, not 1/132: 2.34 MHz and 1.98 dB of peaking at ``ALPHA`` = 8/16.
     - bandwidth and peaking on a weak die
     - The count-1 integrator step is 1/128 of its proportional step.
     - Not built yet.
   * - GS6
     - With 7 fractional bits G/64 rounds up to one LSB below G = 64/128, 12.5 to 19 % steps; G
       wandered from 6 to 11 around 8 on a die with no zero code.
     - bandwidth moving by ±40 % on a weak die
     - G has 12 fractional bits.
     - Not built yet.
   * - GS7
     - The estimate's scatter grows with G (about 35 % at the −145 dBc/Hz floor), and the G/8
       gear ended 0.78 to 1.67 times off target, 2.2 ms to recover at G/64.
     - bandwidth over 3 MHz for milliseconds
     - The step halves at every reversal of the comparison, from G/8 to G/64.
     - Not built yet.
   * - GS8
     - A window is 65.5 µs and the gear 1.6 ms, and G returned to 1.0 at every entry into
       TRACK, so LOCK came while the loop still ran at G = 1, and the transistor check and the
       model could not share a gain.
     - bandwidth off target after every relock
     - G is kept across TRACK entries and reset only by ``rst_n`` or ``ENABLE``;
       ``SERVO_SETTLED`` shows when it holds; the transistor check and the model's phase-step
       comparison run with the servo disabled at G = 1.
     - Not built yet.
   * - GS9
     - G moves once a window, so "4096 cycles at an end" held on the first clamping window; a
       stuck sign left the end now and then by the m-sequence's scatter and let LOCK return on a
       dead converter.
     - false LOCK on a dead converter
     - ``GAIN_LIMIT`` sets at two window ends in a row at an end, is write-1-to-clear and holds
       LOCK low until cleared.
     - Not built yet.
   * - GS10
     - A dither or target of 0 let G random-walk without bound; clearing ``ENABLE`` stepped G back
       to 1.0 at once, a 16-fold gain step on a weak die.
     - loop gain lost or stepped
     - G holds with the servo disabled or with a zero target or dither.
     - Not built yet.
   * - GS11
     - Points left to the implementer: the drift trigger on the integrator, lock on a die that
       reads only ±3, the units of ``ALPHA``, how the integrator's new fraction enters the sum,
       the register names, and when the update happens.
     - implementation guesses
     - Each is stated in the second version.
     - Not built yet.

The review confirmed that the estimate has no bias from the sigma-delta residue or the integral
path at the right lag (0.96 to 0.99 of the true gain over 2.46 million cycles), that the dither adds
about 0.125 ps rms in quadrature and tones of about −85 dBc, that the LFSR is maximal, that the
32-bit correlator cannot overflow, and that a ramp of 10 °C/ms alone, with temperature
coefficients of 100 to 300 ppm/°C that the reviewer assumed, stays under 7.5 ps at every G it tried.
