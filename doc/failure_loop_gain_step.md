# Loop gains from a TDC step that included the zero codes

The loop bench first took the TDC step as the slope of a straight line through conversions from -100 to +100 ps. The TDC's zero codes are several steps wide, so that line gave 14.6 ps at the typical corner where the linear range has about 8.5 ps. Alpha and beta then came out 1.7 times too high (20/16 and 15/1024). In the settling run the phase crossed zero, the integrator carried the loop through the wide zero codes at the weak drive of e = ±1/2, and the peak error over the last 40 cycles was 26 to 29 ps, over the 20 ps limit.

The bench now fits each side of the transfer only where the count lies between 2 and 18, away from the zero codes and full scale, from conversions every 10 ps out to ±140 ps. At the typical corner that gives 8.2 ps, alpha 11/16 and beta 9/1024. The next settling run, which also had the final pair width, held within 10.5 ps.
