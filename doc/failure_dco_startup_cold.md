# Start-up margin is least at the slow corner at -40 C

At the balanced point, the NMOS gate-source voltage, the PMOS source-gate voltage and the tail's source-drain voltage must fit in 1.14 V.
At the slow corner at -40 C the thresholds are highest, the tail goes into triode, and the pair carried only 0.8 mA at its balanced point with 120/240 um pairs and a 200 um tail, for a start-up ratio of 1.86.
The pairs are now 200/400 um and the tail 400 um (mirror 16 um), which gives 2.24 there and 2.52 at 105 C with the clock buffer on the tank.
The oscillating DCO still draws its full tail current, because the swing lowers the average pair voltages. The start-up ratio is taken at the balanced point, where the margin is least.
If the width sweep picks a narrower pair, check `startup_ratio` at the slow corner at -40 C first.
