# Unknown bank words at power-up in the logic bench's harness

The first run of the logic bench stopped at its first cycle, because the harness read the bank words and `prdata` as unknown while `rst_n` was low. The harness declared `rst_n` with an initial value of 0. Icarus then sees no falling edge on `rst_n`, so no flip-flop with an asynchronous reset (`always_ff @(posedge clk_ref or negedge rst_n)`) runs its reset branch before the first rising clock edge. Until that edge every register, and every word read through the APB mux, is unknown.

A chip powers up with reset asserted, and the reset acts on the level. Fix: the harness and the reset test declare `rst_n` without an initial value and drive it to 0 at time 0, so the change from unknown to 0 is a falling edge and the reset branch runs at once, as the level would in hardware. The reset test then checks the bank words and the divider reset from the first rising edge during reset and every output from the first edge after release. It counts 0 unknown outputs in 45,598 checks.
