# Runt first period after an asynchronous reset release

With the reset cut placed in the output stage of the divide-by-2, a release that arrived while the clock was high discharged the output node at once and partly. At the fast corner at 4.5 GHz this gave a 60 ps runt and a first output period of 29 input cycles, so the `div` bench failed the ratio.

The release now passes through a clocked pull-up that conducts only while `clk` is low, with a weak keeper that holds it high during the clock-high half. The divide-by-2 therefore starts on a rising clock edge. An earlier retiming flop with a dynamic output drooped to 0.55 V at the slow corner and was replaced. A release that lands within a few picoseconds of a rising edge can still take one more input cycle, which the start phase tolerates.
