# Divider bench counted one edge short after reset

The `div` bench first counted input clock edges between successive output edges. The first output edge after a reset release arrives about 30 ps later than the steady-state edges, so at 4.5 GHz an input edge could fall inside that gap and the first period read 29 although the divider had divided by 30. The slow corner then reported 4.4 GHz for a divider that works up to 5.1 GHz.

The bench now divides each output period by the median input period and rounds it. A period that is not within a quarter of a whole input period fails the frequency, and a real miscount still shows as 29 or 31.
