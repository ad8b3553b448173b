# The loop bench's acquisition move lands 21 MHz low at the slow corner

At the slow corner, the loop's own frequency at the preset codes is 3.78126 GHz. The short oscillator decks give 3.75009 GHz, so the loop runs 31 MHz above them. The bench therefore moves the acquisition bank by nine units (27 to 36), using the unit that the short decks measure (−3.418 MHz). In the `.ci/run` of this revision, the second start-phase run at the new codes measured 3.72884 GHz. The nine units had moved the loop by about 52 MHz, not 31 MHz, which leaves it 21 MHz low.

The tracking bank cannot cover that from code 68: it would need about 74 steps of 0.286 MHz downwards. In the same run:

- The settling run, now fitted to the measured 3.72884 GHz, held a peak error of 3584 ps over its last 40 cycles. The `lock` row is missed at slow.
- The transistor check started 0.07 ps from the reference edge and then drifted to 492 ps within its ten cycles. Its count and sign figures (0 and 0) are real.

The earlier prediction hid this. It took the frequency after the move as the prediction itself, so the settling run saw no error.

Cause: the unit measured in the short decks does not hold for the loop deck after a move. The first divider periods, on which every start-phase run bases its frequency, fall while the oscillator is still settling after start-up. A unit size that changes across the bank would also do this. Neither cause has been separated yet.

Fix, not yet made: after each measured move, correct the acquisition code again from the unit between the two measured points (a secant step), and measure once more. Stop when the tracking code lies inside 16..111. Each start-phase run costs about ten minutes at slow, so each step of this correction adds that much. Until then `lock` is listed in `signoff/pending` with this cause.
