# TDC: a NOR and a NAND cannot give the zero codes

START and STOP were the first and the second of `up` and `dn`, taken by a NOR and a NAND of the two, each followed by one inverter of the same size. Prototype decks at typ (the bench's deck, with the stage of `doc/tdc.md`) read START−STOP as −7.7 ps at an input of +0.25 ps, against −|Δt| + 3.7 and + 9.3 ps at ±30 ps, and count 0 reached only about 2 ps on each side of the sign flip while count 1 spanned about 2.5 steps.

When both edges arrive together, the NOR's output falls through two NMOS at once and the NAND's through a stack whose two gates are still rising, so START gains and STOP loses against their delays at a large input. The speed-up lasts as long as the edges overlap, which is exactly the zero region. The converter before this one had the same gates behind its fixed START delay, and its count 1 was three to four steps wide at every corner. The diagnosis of slow mismatch sample 7 (`failure_tdc_mismatch_codes.md`) found the lost zero codes there in the mismatch of the same gates.

The fix takes the OR and the AND out of the timing path. The mutex's grants steer the delayed `up` and `dn` into START and STOP through two AND-OR-INVERT gates of the same transistors, so both edges pass identical gates whichever leads (`kdc_tdc_steer`, `doc/tdc.md`).
