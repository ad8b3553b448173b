* kdc_bias DCO reference current
.include ../build/xschem/kdc_bias_core.spice

.subckt kdc_bias ibias vdd vss

* beta multiplier with silicide resistor, 100 uA sink
xcore ibias vdd vss kdc_bias_core

* wire estimate to the DCO mirror
cwire ibias vss 5f
.ends kdc_bias
