# Clock buffer duty spread with mismatch

Ten mismatch samples at the slow corner spread the `clk_adc` duty from 46.7 to 55.5 % (sigma 2.9 %), with the nominal run at 52 %. The self-biased input stage stayed within 0.5 % of 50 %. The spread came from the three-stage driver, whose second stage (fan-out of 4.5 into the 96 um output stage) never reached the rails at the slow corner, so small strength differences between its NMOS and PMOS moved the edges of the output stage by several picoseconds.

The driver now has four stages with fan-outs of 2 to 2.3. The same ten samples then give 47.8 to 51.4 % (sigma 1.4 %), and the rise time at the slow corner drops from 35 to 29 ps. Removing the weak cross-coupled pair at the input made the spread worse (sigma 3.5 %), so it stays.

## On the DCO tank

The `clkbuf` bench now drives the buffer from the transistor DCO at mid code (coarse 15, acquisition 24, tracking 64) with its coil and bias, started from a small `.ic` kick. The row `clkbuf_duty_mismatch` holds the duty of ten mismatch samples at the slow corner to 45 to 55 %. The tank swing there is 0.65 to 0.68 V differential (0.667 V in the nominal run), and the duty spreads from 45.8 to 53.3 % (sigma 2.1 %) about the nominal 49.5 %. That is wider than the 47.8 to 51.4 % of the source-driven bench, and the worst sample lies 0.8 % inside the bound. The rise time stays within 28.6 to 30.0 ps.

At the slow corner the tank amplitude settles with a time constant of about 4 ns, so the bench runs 13 ns and refuses a run whose last eight cycles differ from the eight before by more than 1 %. After 10 ns one sample still moved by 1.02 %. These figures come from `signoff sim signoff/kudriftclock.toml clkbuf --corner slow --samples 10` with a 1.2 ps step. On a loaded machine a sample took 96 to 121 CPU-seconds and a corner run 122 to 125, since a corner run also drives the buffer from sources of 0.25 V a side (`duty_low_swing_pct`, 52.1 % at slow). The bench now steps by 2.4 ps. The worst sample's deck rerun at 2.4 ps gave a duty of 45.81 % against 45.81 % and a rise of 30.09 ps against 30.04 ps, in 41 CPU-seconds.
