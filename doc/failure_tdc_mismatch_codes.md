# TDC: missing codes with mismatch at the slow corner

With mismatch drawn at the slow corner (signoff sim, seed 20001), the 1 ps ramp missed codes +14.5, +18.5 and +19.5 and one code near +10 grew to 40 ps, while the nominal slow run had no missing code. The sign flip also moved to about +6 ps. Seed 1 had no missing code.

The sense-amplifier sampler stays near balance for a long time when the START tap arrives during its decision, so the outcome is set by the mismatch of its cross-coupled devices rather than by the input pair, and stage thresholds can fall out of order. This is not fixed. The proposed fix is a sampler that resolves quickly whatever the input timing: a NAND arbiter on the START and STOP taps of each stage, with a hold latch that the STOP tap gates, sized and checked with a two-way ramp and the mismatch run.
