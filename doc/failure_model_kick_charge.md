# Kicks too small for the solver's timing noise

The first width sweeps kicked the tank with 20 fC and 30 fC. The phase steps were then 10 to 20 mrad, and the crossing times that give them carry a numerical scatter of a few tens of femtoseconds from the solver's step control. At the 200 um pair width on the slow corner, the impulse sensitivity samples scattered by 18 % rms about their Fourier fit, and the pair's phase noise moved by 0.7 dB from one kick schedule to the next. More time steps per cycle did not help (17.5 % at 200 steps a cycle), which points at the scatter being absolute rather than a truncation error.

The kicks are now 100 fC, about 7 % of the tank's charge swing. The scatter falls as 1/q (9.5 % at 60 fC, 5.4 % at 120 fC), and the phase noise stays within 0.2 dB from 60 fC to 120 fC, so the response is still linear. The bench prints the scatter of every width as `isf_residual_wN_pct` so that you can see when a width is measured poorly.

The settling window after each kick was also cut from 2.5 ns to 1.2 ns. The phase steps agree within 1 mrad for windows from 0.8 ns to 2 ns, and the shorter window leaves about nine crossings to fit in each interval instead of four.
