# TDC: hold latch state biases the stage decision

With the NAND hold latch connected straight to the sense-amplifier outputs, the first stage showed a hysteresis of tens of picoseconds. In a hand-run deck at typ, with 3 ps input steps, the stage read 1 at every input from +30 ps down to -30 ps on a downward ramp, and 0 from -6 ps to +10 ps on an upward ramp. The state of the latch couples back into the amplifier's outputs, most likely through the gate-to-drain capacitance of the latch gates. A decision near balance then follows the previous conversion.

Each amplifier output now drives a kit inverter, and the inverters set a NOR latch. The amplifier then sees the same load after every precharge, whatever the latch holds. In the same decks at typ the zero-code edges moved by no more than one 3 ps step between the two ramp directions. At slow some hysteresis remains (see the note on the START/STOP gates). With the stronger PFD gates the bench costs about 20 % more CPU for each conversion (1.78 s against 1.46 s at typ).
