# Phase noise against pair width does not follow N*sqrt(W) + R/W

The width rule fits PN(W) = N*sqrt(W) + R/W to the simulated phase noise of the pair and takes W* = (2R/N)^(2/3). At the slow corner the simulated curve does not have that shape. The white part rises close to sqrt(W) (W^0.34 from 62 um to 141 um), as the model expects. The flicker part does not fall as 1/W. Its upconversion goes through the cycle average of the effective impulse sensitivity, and that average changes sign at one width, so the flicker term has a sharp null there (-147 dBc/Hz at 79 um against -125 dBc/Hz at 62 um and 141 um at the slow corner, -150 dBc/Hz at 62 um at the typical corner). Above the null the flicker term rises with width. Below about 60 um the pair starves the amplitude and the tank's own noise rises steeply (-113 dBc/Hz at 50 um, start-up ratio 1.07 at 105 C).

Sweeps that stay above the null see a curve that only rises with width, so the fit returns R = 0 and no finite W*. This is the case for every sweep around a width that starts at the slow corner (fit error 2.2 dB to 2.8 dB). A sweep from 62 um to 141 um brackets the null and fits within 1.34 dB, but the fit then puts W* at 47 um, below the sweep. Spans that reach 50 um bring the fit error to 4 dB or more.

Both the fitted W* and the simulated minimum fail start-up at the slow corner, so the design width follows the start-up rule whichever optimum you take. The start-up ratio is lowest at the cold end of the slow corner (1.14 V, -40 C), and it reaches 2 at about 161 um NMOS with the clock buffer on the tank. The rows on the fit error and on the position of W* are unmet with this design, and no choice of sweep span meets both.

Note that the paper's 1/W flicker term comes from the sensitivity of the device admittance to bias current, which an impulse-sensitivity estimate does not model in the same way. Treat the fitted N and R as a summary of the swept points, not as a prediction outside them.
