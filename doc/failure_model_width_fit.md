# Phase noise against pair width does not follow N*sqrt(W) + R/W

The width rule fits PN(W) = N*sqrt(W) + R/W to the simulated phase noise of the pair and takes W* = (2R/N)^(2/3). At the slow corner the simulated curve does not have that shape. The white part rises close to sqrt(W) (W^0.34 from 62 um to 141 um), as the model expects. The flicker part does not fall as 1/W. Its upconversion goes through the cycle average of the effective impulse sensitivity, and that average changes sign near 80 um, so the flicker term has a sharp null there (-147 dBc/Hz at 79 um against -125 dBc/Hz at 62 um and 141 um). Below about 60 um the pair starves the amplitude and the tank's own noise rises steeply (-113 dBc/Hz at 50 um, start-up ratio 1.07).

The fit therefore lands W* near 47 um, below the swept widths, although the simulated minimum is near 80 um. Both widths fail start-up at the slow corner, so the design width follows the start-up rule (ratio 2 at 112 um NMOS) whichever optimum you take. The row on the position of the fitted minimum cannot be met by choosing another sweep span. Spans that reach 50 um bring the fit error to 4 dB or more, and spans that stop at 113 um put W* above the sweep.

Note that the paper's 1/W flicker term comes from the sensitivity of the device admittance to bias current, which an impulse-sensitivity estimate does not model in the same way. Treat the fitted N and R as a summary of the swept points, not as a prediction outside them.
