# Logic bench: a slow DCO read as a dead one

## What failed

With WAIT's 512-cycle time-out replaced by a no-edge limit and its own `DCO_DEAD` bit, the `no_band` case (a DCO 3 % below the target at every bank's top) ran past 12000 cycles in WAIT without reaching the band search. The plant pairs the divider edge of cycle k with the reference edge of cycle k for ever, so the phase error of a slow DCO grows without bound and every reading is saturated late, which is exactly what a DCO that never started gives. The old time-out hid this, because it set `BAND_FAIL` for both.

## Fix

The PFD pairs a divider edge that has fallen a whole period behind with the next reference edge, because the reference edge that comes while `up` is still set is lost. The harness in `tb/logic_bench.py` now does the same: once the plant's phase error reaches a whole reference period either way it is moved back by one period before the conversion. A slow DCO then gives a reading inside the range now and then, WAIT counts those as edges, and ACQUIRE sets `BAND_FAIL` (7705, 1559 and 10134 cycles after the enable write at typ, slow and fast). The `no_band` case checks that `DCO_DEAD` stays clear, and `dead_dco` that `BAND_FAIL` does. The plant itself (`model/plant.py`), which the model and spur benches also use, is unchanged.
