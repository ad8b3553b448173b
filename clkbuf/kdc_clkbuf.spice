* kdc_clkbuf ADC clock buffer
.include ../build/xschem/kdc_clkbuf_input.spice
.include ../build/xschem/kdc_clkbuf_driver.spice
.include ../build/xschem/kdc_clkbuf_tap.spice

.subckt kdc_clkbuf inp inn clk_adc clk_div vdd vss

* wire estimate from the tank, each side
cwirep inp vss 2f
cwiren inn vss 2f

* self-biased input pair
xinput inp inn outp outn vdd vss kdc_clkbuf_input

* ADC clock from one side, divider clock from the other
xdriver outp clk_adc vdd vss kdc_clkbuf_driver
xtap outn clk_div vdd vss kdc_clkbuf_tap

* wire estimate to the ADC clock pin and the divider
cwireadc clk_adc vss 5f
cwirediv clk_div vss 3f
.ends kdc_clkbuf
