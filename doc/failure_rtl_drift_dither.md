# Drift move triggered by a dither step of the tracking code

With the weighted ±½ readings and the sigma-delta dither in the tracking filter, the slow corner's `ramp` case of the logic bench failed: the tracking code reached the window edge during the 1000 °C/ms stretch, but no acquisition move followed at 10 °C/ms. Drift tracking judged the window on the tracking code itself. The dithered code swings between neighbours, and a reading of ±1.5 steps adds a proportional kick of more than one tracking step, so the code touched 31 for a single cycle while the integrator, its mean, still sat at 33.4. That one cycle triggered the move at 87.2 °C, on the same cycle where the bench saw the code at the edge and started the 10 °C/ms stretch. The stretch then began with the code recentred and needed no move.

Fix: the sequencer judges the 32 to 95 window on the integrator's integer part (`integral[17:11]`) instead of the code. A move now comes when the mean code leaves the window, so a dither step or a single proportional kick cannot trigger it. The move itself is unchanged: the integrator shifts by `RATIO` one cycle before the acquisition bank moves.

After the fix the slow `ramp` case makes its move at 90.6 °C inside the 10 °C/ms stretch, and every case of the logic bench passes at every corner. The Python loop model must judge the window the same way.
