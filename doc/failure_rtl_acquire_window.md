# Logic: ACQUIRE never settled at the top of the band at the fast corner

The `logic` bench's corner table was brought up to date with the TDC of the samplers that hold their own decisions: step 8.31 / 12.37 / 6.59 ps and skew −1.0 / +11.8 / +1.7 ps at typ / slow / fast, from the `tdc` bench (`signoff sim` at each corner, schematic), in place of 9.06 / 13.47 / 6.75 ps and −3.1 / +13.0 / +4.2 ps. The DCO and divider figures were taken again from the last CI run's `dco` and `div` benches and moved by less than 0.1 %. One case of 32 then failed: `fast band_top`, a DCO whose target lies between coarse codes 0 and 1, ran band search twice and ended with `BAND_FAIL` and no lock.

Cause: ACQUIRE waits for |e| ≤ 3 half steps (|code| ≤ 1.5) in 32 cycles in a row. Near the top of the band one acquisition unit moves the phase by 7 to 8 ps a reference cycle. The bank's PI loop therefore hunts between two units, and the phase swings by about three steps of the fast corner's 6.6 ps (readings of −5, −3 and +1 half steps in the failing run). The count of quiet cycles was reset before it reached 32, so each trial ended at its 512-cycle time-out. With the old table's skew of +4.2 ps the swing happened to stay inside the window, and the case passed in 1492 cycles. With skew +1.7 ps, or with the old table and only the skew changed, it failed.

Fix: ACQUIRE judges its exit on its own window, |e| ≤ 5 half steps (|code| ≤ 2.5), still for 32 cycles in a row. Lock and the settles keep |e| ≤ 3. ACQUIRE only hands the loop to SETTLE, where the tracking bank pulls the remaining phase in, so the wider window costs no accuracy. The phase-domain model's own sequencer has the same window (`ACQ_WINDOW` in `model/pll_model.py`), so its cold-start figure follows the logic. With the change, `fast band_top` locks after 1074 cycles on the new table and after 1089 on the old one.
