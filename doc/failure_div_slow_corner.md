# Divider fails above 4.4 GHz at the slow corner

The first divide-by-2 drove the divide-by-3 clock input straight from its dynamic output node, and its precharge and evaluate devices were sized for about 20 fF. At the slow corner the output never settled within the clock-high half, and the `div` bench found 4.4 GHz against the specification's 4.5 GHz.

The output node now drives only the feedback devices and one inverter, which in turn drives the divide-by-3 clock. Stages 2 and 3 were widened to 3 um. The bench also drives the divider through `sg13g2_inv_4` and `sg13g2_inv_8`, because an `sg13g2_inv_2` first stage could not swing the clock node at 5 GHz and hid the divider's own limit.

The same pattern limited the divide-by-3 near 5.2 GHz. Its output node drove three kit flop clocks and fell about 200 ps after its clock edge, so the path to the second flop's input missed the next edge and the counter skipped a state. A `sg13g2_buf_2` now drives the divide-by-5 clocks, and the inverter and pull-down in that path were doubled.
