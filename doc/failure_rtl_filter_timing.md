# Loop filter path longer than the reference period

The first loop filter counted the 20 TDC stages after the retiming flops, multiplied the error by alpha and beta, added the products to the integrator and clamped the result, all in one reference cycle. Mapped to the kit's slow library (1.08 V, 125 °C) with an ideal clock, a 5 % late derate and no sizing, this path took 12.5 ns against the 8 ns period, a slack of −4.8 ns. The stage count alone, written as a running sum, took 3.5 ns, because the kit has no full-adder cell.

The capture flops now feed a count of each group of five stages, which fills the half cycle that was idle between the falling-edge capture and the rising-edge retiming. The retiming flops hold four 3-bit counts, the sign and the valid flag, and the filter adds the four counts before its two products. A conversion still running at capture is folded into the groups as 20 stages, so the decode needs no separate full-scale case. The capture flops still have no logic in front of them, the sign still passes straight from its capture flop to its retiming flop, and the arithmetic and the two-cycle latency are unchanged.

| Filter form | ABC script | Area (µm²) | Slack (ns) |
|---|---|---|---|
| running-sum count after retiming | plain `abc -D 8000` | not recorded | −4.8 |
| tree count after retiming | plain `abc -D 8000` | 19,400 | −2.9 |
| tree count after retiming | flow's area script | 21,200 | −0.18 |
| tree count after retiming | flow's speed script | 29,800 | −0.85 |
| group counts before retiming | plain `abc -D 8000` | 18,500 | −1.2 |
| group counts before retiming | flow's area script | 20,500 | +1.20 |
| group counts before retiming | flow's speed script | 28,500 | +0.27 |

These figures have an ideal clock, no wires and 10 fF on each output. A form that folded the unary error straight into two 22-operand adder trees reached +0.67 ns with the area script at twice the area, but the stock flow's synthesis stayed in its first ABC step for more than 20 CPU-minutes, so it was dropped.

In the stock flow with the slow library alone and a 5 % late derate, the path from the retimed group counts to the tracking code had 0.00 ns of setup slack after the clock tree and repair_timing, with a data arrival of 8.35 ns. That run used a trial floorplan and stopped in global routing with congestion, so it gives no routed figure. The margin is thin, so give the flow some setup margin for repair, and if it still fails after routing, fold the four group counts and both gains into one carry-save tree.
