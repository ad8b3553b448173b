# Preset frequency measured outside the loop

The loop bench first took its preset codes from a short deck with the oscillator, tank, bias, clock buffer and a held divider. In the whole loop deck the same codes ran 7 MHz higher at the typical corner, so a run "started in lock" drifted by about 15 ps a cycle and the first comparisons left the linear range. Part of the gap is amplitude settling: the short deck measured between 7 and 13 ns, while the frequency still rose by 3.5 MHz until about 20 ns. The rest comes from the loop deck's own loading.

The bench now keeps the short deck only for the bank gains. The first transistor run of the loop deck measures the frequency from the divider's first period and the natural phase of the first compared edge, then corrects the tracking code and moves the reference edge by that phase. Because the corrected code acts from time zero, the predicted edge moves in proportion to its time since start, and the bench accounts for that.
