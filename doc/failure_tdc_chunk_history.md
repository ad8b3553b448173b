# TDC: sampler memory makes the code edges depend on the input history

The `tdc` bench splits its 1 ps ramp into transients of 120 conversions. In its first version each transient began with two fixed warm-up conversions near zero, and the runs reported one missing code at typ and two at slow, each exactly on the first conversion of a transient. Two warm-ups that repeated the last inputs of the previous transient still left one missing code at typ.

The cause is in the cell. When the START tap reaches a stage while its sense amplifier is still deciding, the amplifier stays near its balance point for several hundred picoseconds, and the NAND hold latch then keeps its previous state. At typ the same input of +112 ps gave a count of 10 after a start-up near that input and 8 after a ramp from below, and the edge of the zero code lies about 12 ps further out when the ramp leaves zero than when it returns to it.

Each transient now settles every sampler with an input 40 ps lower and then repeats the last two inputs, so the history matches one continuous upward ramp. Most of the memory came from the hold latch acting back on the amplifier, and inverters between the two now remove it (see the note on the hold latch). The bench keeps its warm-up, because an amplifier that is still near balance when START arrives can still decide late.
