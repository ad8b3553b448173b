# TDC: MOS capacitor in RF mode stops the transient

A first vernier stage set its step with an `sg13_lv_nmos` capacitor with `rfmode=1` on the slow line. The transient stopped with "timestep too small" at the first conversion, and where it ran it cost about 14 s of CPU a conversion. With `rfmode=1` the kit selects its non-quasi-static PSP model, whose internal nodes were the ones that failed to converge.

The step is now set by a dummy gate load (an inverter with long channels) on the slow line. The same bench then runs at about 2 s a conversion. Avoid `rfmode=1` devices in large transient decks of this kit.
