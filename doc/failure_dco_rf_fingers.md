# MOS capacitor per finger depends on the finger count

With `rfmode=1`, a minimum `sg13_lv_nmos` capacitor changes by 0.68 fF per finger between gate low and gate high at one or two fingers, but only 0.39 fF per finger at three fingers or more and 0.34 fF at 64.
A tracking bank that weighted its bits by `ng` therefore had a major carry of about 13 LSB at code 63 to 64.
The tracking bank is now built from `m` copies of one two-finger device (bit 0 is one finger), which keeps the binary ratio exact in the model.
The smallest step that `rfmode=1` allows is one minimum device a side, about 0.34 fF differential, so the LSB is near 0.25 to 0.35 MHz rather than the planned 120 kHz.
Use the bench's `fine_khz` in the loop, never the planned value.

The kit's mismatch model draws one width and length error for an instance whatever its `m`, so the 32 copies of the tracking MSB move together.
At the slow corner at 105 C, ten seeds of the tracking bank alone gave major-carry errors from -3.1 to +1.1 LSB, which overstates an array of separate devices by about the square root of 32.
Treat the tracking bank's carry in a mismatch run as a bound, not an estimate.
