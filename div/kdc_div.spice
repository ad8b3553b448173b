* kdc_div divide-by-30
.include ../build/xschem/kdc_div_tspc2.spice
.include ../build/xschem/kdc_div_tspc3.spice

.subckt kdc_div clk rst_n div vdd vss

* reset polarity for the dynamic stages
xrstinv rst rst_n vdd vss sg13g2_inv_2

* divide by 2 and by 3
xhalf clk rst half vdd vss kdc_div_tspc2
xsixth half rst sixth vdd vss kdc_div_tspc3

* divide by 5, cycle 000 001 011 110 100 from reset
xff0 q0 q0n sixth q1 rst_n vdd vss sg13g2_dfrbp_1
xff1 q1 q1n sixth q2 rst_n vdd vss sg13g2_dfrbp_1
xfeedback d2 q0 q1 vdd vss sg13g2_nor2_1
xff2 q2 q2n sixth d2 rst_n vdd vss sg13g2_dfrbp_1

* output driver
xout div q2 vdd vss sg13g2_buf_2
.ends kdc_div
