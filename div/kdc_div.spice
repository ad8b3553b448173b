* kdc_div divide-by-30
.include ../build/xschem/kdc_div_tspc2.spice
.include ../build/xschem/kdc_div_tspc3.spice

.subckt kdc_div clk rst_n div vdd vss

* reset polarity for the dynamic stages
xrstinv rst rst_n vdd vss sg13g2_inv_2 $ drives four reset gates of the dynamic stages

* divide by 2 and by 3
xhalf clk rst half vdd vss kdc_div_tspc2
xsixth half rst sixth vdd vss kdc_div_tspc3
cwirehalf half vss 2f $ wire estimate

* clock buffer keeps the dynamic node of the divide-by-3 lightly loaded
xsixthbuf sixthbuf sixth vdd vss sg13g2_buf_2 $ drives three kit flop clocks
cwiresixth sixthbuf vss 3f $ wire estimate

* divide by 5, cycle 000 001 011 110 100 from reset
xff0 q0 q0n sixthbuf q1 rst_n vdd vss sg13g2_dfrbp_1 $ kit flop, clocked at a sixth of the input rate
xff1 q1 q1n sixthbuf q2 rst_n vdd vss sg13g2_dfrbp_1 $ kit flop, clocked at a sixth of the input rate
xfeedback d2 q0 q1 vdd vss sg13g2_nor2_1 $ one gate with a whole divide-by-5 clock period to settle
xff2 q2 q2n sixthbuf d2 rst_n vdd vss sg13g2_dfrbp_1 $ kit flop, clocked at a sixth of the input rate

* output driver
xout div q2 vdd vss sg13g2_buf_2 $ isolates the counter from the TDC input and its wire
.ends kdc_div
