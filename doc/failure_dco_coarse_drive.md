# A kit buffer can't drive the coarse MSB switches directly

The coarse MSB has 16 unit switches, about 1 pF of gate, and a `sg13g2_buf_1` in the loop deck took several nanoseconds to turn it on.
The band edges measured 2 ns after the edge were then wrong by up to 150 MHz and the coarse code looked non-monotonic.
`kdc_dco` now has its own driver per coarse bit, from `sg13g2_buf_1` for bit 0 up to `sg13g2_buf_16` for bit 4, so every coarse input is a single kit-cell load.
