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
       steps from the ``BANG`` register (150 and 2 in 2^-11 tracking steps), which calibration
       does not scale, and the tracking code is the first-order sigma-delta quantisation of the
       filter's sum. ``tests/test_rtl_filter.py`` holds the RTL to a bit-true reference.
