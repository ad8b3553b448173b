* kdc_pll loop level

.subckt kdc_pll ref_in clk_adc c_coarse0 c_coarse1 c_coarse2 c_coarse3 c_coarse4 c_acq0 c_acq1 c_acq2 c_acq3 c_acq4 c_acq5 c_acq6 c_acq7 c_acq8 c_acq9 c_acq10 c_acq11 c_acq12 c_acq13 c_acq14 c_acq15 c_acq16 c_acq17 c_acq18 c_acq19 c_acq20 c_acq21 c_acq22 c_acq23 c_acq24 c_acq25 c_acq26 c_acq27 c_acq28 c_acq29 c_acq30 c_acq31 c_acq32 c_acq33 c_acq34 c_acq35 c_acq36 c_acq37 c_acq38 c_acq39 c_acq40 c_acq41 c_acq42 c_acq43 c_acq44 c_acq45 c_acq46 c_acq47 c_fine0 c_fine1 c_fine2 c_fine3 c_fine4 c_fine5 c_fine6 c_div_rst_n c_bias_fast
+ q_therm0 q_therm1 q_therm2 q_therm3 q_therm4 q_therm5 q_therm6 q_therm7 q_therm8 q_therm9 q_therm10 q_therm11 q_therm12 q_therm13 q_therm14 q_therm15 q_therm16 q_therm17 q_therm18 q_therm19 q_sign q_done q_up q_dn vdd vss

* oscillator and tank
xdco outp outn ibias bias_fast coarse0 coarse1 coarse2 coarse3 coarse4 acq0 acq1 acq2 acq3 acq4 acq5 acq6 acq7 acq8 acq9 acq10 acq11 acq12 acq13 acq14 acq15 acq16 acq17 acq18 acq19 acq20 acq21 acq22 acq23 acq24 acq25 acq26 acq27 acq28 acq29 acq30 acq31 acq32 acq33 acq34 acq35 acq36 acq37 acq38 acq39 acq40 acq41 acq42 acq43 acq44 acq45 acq46 acq47 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss kdc_dco
xcoil outp outn vss kdc_coil
xbias ibias vdd vss kdc_bias

* clock buffer and divider
xbuf outp outn clk_adc clk_div vdd vss kdc_clkbuf
xdiv clk_div div_rst_n div vdd vss kdc_div

* reference and divider edges into the TDC
xref1 ref_a ref_in vdd vss sg13g2_inv_2
xref2 ref_t ref_a vdd vss sg13g2_inv_2
xdv1 div_a div vdd vss sg13g2_inv_1
xdv2 div_t div_a vdd vss sg13g2_inv_2
xtdc ref_t div_t therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 sign done up dn vdd vss kdc_tdc

* capture flip-flop loads
xq_therm0 q_therm0 therm0 vdd vss sg13g2_buf_1
xq_therm1 q_therm1 therm1 vdd vss sg13g2_buf_1
xq_therm2 q_therm2 therm2 vdd vss sg13g2_buf_1
xq_therm3 q_therm3 therm3 vdd vss sg13g2_buf_1
xq_therm4 q_therm4 therm4 vdd vss sg13g2_buf_1
xq_therm5 q_therm5 therm5 vdd vss sg13g2_buf_1
xq_therm6 q_therm6 therm6 vdd vss sg13g2_buf_1
xq_therm7 q_therm7 therm7 vdd vss sg13g2_buf_1
xq_therm8 q_therm8 therm8 vdd vss sg13g2_buf_1
xq_therm9 q_therm9 therm9 vdd vss sg13g2_buf_1
xq_therm10 q_therm10 therm10 vdd vss sg13g2_buf_1
xq_therm11 q_therm11 therm11 vdd vss sg13g2_buf_1
xq_therm12 q_therm12 therm12 vdd vss sg13g2_buf_1
xq_therm13 q_therm13 therm13 vdd vss sg13g2_buf_1
xq_therm14 q_therm14 therm14 vdd vss sg13g2_buf_1
xq_therm15 q_therm15 therm15 vdd vss sg13g2_buf_1
xq_therm16 q_therm16 therm16 vdd vss sg13g2_buf_1
xq_therm17 q_therm17 therm17 vdd vss sg13g2_buf_1
xq_therm18 q_therm18 therm18 vdd vss sg13g2_buf_1
xq_therm19 q_therm19 therm19 vdd vss sg13g2_buf_1
xq_sign q_sign sign vdd vss sg13g2_buf_1
xq_done q_done done vdd vss sg13g2_buf_1
xq_up q_up up vdd vss sg13g2_buf_1
xq_dn q_dn dn vdd vss sg13g2_buf_1

* bank and divider drivers
xd_coarse0 coarse0 c_coarse0 vdd vss sg13g2_buf_1
xd_coarse1 coarse1 c_coarse1 vdd vss sg13g2_buf_1
xd_coarse2 coarse2 c_coarse2 vdd vss sg13g2_buf_1
xd_coarse3 coarse3 c_coarse3 vdd vss sg13g2_buf_1
xd_coarse4 coarse4 c_coarse4 vdd vss sg13g2_buf_1
xd_acq0 acq0 c_acq0 vdd vss sg13g2_buf_1
xd_acq1 acq1 c_acq1 vdd vss sg13g2_buf_1
xd_acq2 acq2 c_acq2 vdd vss sg13g2_buf_1
xd_acq3 acq3 c_acq3 vdd vss sg13g2_buf_1
xd_acq4 acq4 c_acq4 vdd vss sg13g2_buf_1
xd_acq5 acq5 c_acq5 vdd vss sg13g2_buf_1
xd_acq6 acq6 c_acq6 vdd vss sg13g2_buf_1
xd_acq7 acq7 c_acq7 vdd vss sg13g2_buf_1
xd_acq8 acq8 c_acq8 vdd vss sg13g2_buf_1
xd_acq9 acq9 c_acq9 vdd vss sg13g2_buf_1
xd_acq10 acq10 c_acq10 vdd vss sg13g2_buf_1
xd_acq11 acq11 c_acq11 vdd vss sg13g2_buf_1
xd_acq12 acq12 c_acq12 vdd vss sg13g2_buf_1
xd_acq13 acq13 c_acq13 vdd vss sg13g2_buf_1
xd_acq14 acq14 c_acq14 vdd vss sg13g2_buf_1
xd_acq15 acq15 c_acq15 vdd vss sg13g2_buf_1
xd_acq16 acq16 c_acq16 vdd vss sg13g2_buf_1
xd_acq17 acq17 c_acq17 vdd vss sg13g2_buf_1
xd_acq18 acq18 c_acq18 vdd vss sg13g2_buf_1
xd_acq19 acq19 c_acq19 vdd vss sg13g2_buf_1
xd_acq20 acq20 c_acq20 vdd vss sg13g2_buf_1
xd_acq21 acq21 c_acq21 vdd vss sg13g2_buf_1
xd_acq22 acq22 c_acq22 vdd vss sg13g2_buf_1
xd_acq23 acq23 c_acq23 vdd vss sg13g2_buf_1
xd_acq24 acq24 c_acq24 vdd vss sg13g2_buf_1
xd_acq25 acq25 c_acq25 vdd vss sg13g2_buf_1
xd_acq26 acq26 c_acq26 vdd vss sg13g2_buf_1
xd_acq27 acq27 c_acq27 vdd vss sg13g2_buf_1
xd_acq28 acq28 c_acq28 vdd vss sg13g2_buf_1
xd_acq29 acq29 c_acq29 vdd vss sg13g2_buf_1
xd_acq30 acq30 c_acq30 vdd vss sg13g2_buf_1
xd_acq31 acq31 c_acq31 vdd vss sg13g2_buf_1
xd_acq32 acq32 c_acq32 vdd vss sg13g2_buf_1
xd_acq33 acq33 c_acq33 vdd vss sg13g2_buf_1
xd_acq34 acq34 c_acq34 vdd vss sg13g2_buf_1
xd_acq35 acq35 c_acq35 vdd vss sg13g2_buf_1
xd_acq36 acq36 c_acq36 vdd vss sg13g2_buf_1
xd_acq37 acq37 c_acq37 vdd vss sg13g2_buf_1
xd_acq38 acq38 c_acq38 vdd vss sg13g2_buf_1
xd_acq39 acq39 c_acq39 vdd vss sg13g2_buf_1
xd_acq40 acq40 c_acq40 vdd vss sg13g2_buf_1
xd_acq41 acq41 c_acq41 vdd vss sg13g2_buf_1
xd_acq42 acq42 c_acq42 vdd vss sg13g2_buf_1
xd_acq43 acq43 c_acq43 vdd vss sg13g2_buf_1
xd_acq44 acq44 c_acq44 vdd vss sg13g2_buf_1
xd_acq45 acq45 c_acq45 vdd vss sg13g2_buf_1
xd_acq46 acq46 c_acq46 vdd vss sg13g2_buf_1
xd_acq47 acq47 c_acq47 vdd vss sg13g2_buf_1
xd_fine0 fine0 c_fine0 vdd vss sg13g2_buf_1
xd_fine1 fine1 c_fine1 vdd vss sg13g2_buf_1
xd_fine2 fine2 c_fine2 vdd vss sg13g2_buf_1
xd_fine3 fine3 c_fine3 vdd vss sg13g2_buf_1
xd_fine4 fine4 c_fine4 vdd vss sg13g2_buf_1
xd_fine5 fine5 c_fine5 vdd vss sg13g2_buf_1
xd_fine6 fine6 c_fine6 vdd vss sg13g2_buf_1
xd_div_rst_n div_rst_n c_div_rst_n vdd vss sg13g2_buf_1
xd_bias_fast bias_fast c_bias_fast vdd vss sg13g2_buf_1

* wire estimates
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_clkdiv clk_div vss 3f
cw_div div vss 5f
cw_ref ref_t vss 10f
cw_divt div_t vss 10f
cw_ibias ibias vss 5f
.ends kdc_pll
