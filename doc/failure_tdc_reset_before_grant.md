# TDC: the PFD reset before the mutex granted

## What failed

The PFD's reset started from up·dn alone and reached the flip-flops a fixed time after the later edge. Near balance the mutex on `up` and `dn` takes its time constant (about 100 ps at slow and −40 °C) for every factor of e closer, so a decision close enough to balance was still open when the reset withdrew both requests. In a front-end deck of `benches/mutex.py` at slow and −40 °C with that PFD (schematic, nominal die, eight inputs), the reset came 1.27 ns after the later edge, and for inputs from 0.1 ps below to 0.01 ps above the flip the grant came at 1.17 to 1.26 ns and START and STOP reached stage 0 0.04 to 0.13 ns after the reset. Closer still, a runt grant can launch START and STOP pulses that die in the lines, so `done` stays low and the old decode read ±20½, a full-scale kick of the loop's linear path, in lock where most conversions sit near balance.

## Fix

The reset now starts from (up·dn)·(g_up + g_dn), a kit NAND3 of `up`, `dn` and an OR2 of the grants, ahead of the unchanged delay, so no request is withdrawn before it is granted and the reset still lasts as long as the kit flip-flops need. The logic also decodes the count from the thermometer alone, so a conversion cut short reads the stages it passed. In `make mutex` at revision e9073bd both edges reach stage 0 at least 0.63 ns before the reset in all 40 conversions from 30 ps to 1 fs on both sides of the flip, at slow with −40 °C and 105 °C (`doc/tdc.md`).
