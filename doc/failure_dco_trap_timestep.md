# DCO transient stops when many bank bits switch

The first DCO tuning transient used `method=trap` and stopped with "Timestep too small" (trouble with `vss#branch`, later `xcoil.sub_b`) at window boundaries where the acquisition and tracking banks switched all at once.
Staggering the bit edges by 5 ps moved the failure but did not remove it.
The bench now runs the DCO with `.options method=gear`, which completes every window.
In the same windows gear reads frequencies 0.05 to 0.3 % lower than trap, so compare gear figures only with gear figures.
