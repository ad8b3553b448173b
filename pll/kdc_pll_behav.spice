* kdc_pll with behavioural oscillator and divider

.subckt kdc_pll_behav ref_in clk_adc c_coarse0 c_coarse1 c_coarse2 c_coarse3 c_coarse4 c_acq0 c_acq1 c_acq2 c_acq3 c_acq4 c_acq5 c_acq6 c_acq7 c_acq8 c_acq9 c_acq10 c_acq11 c_acq12 c_acq13 c_acq14 c_acq15 c_acq16 c_acq17 c_acq18 c_acq19 c_acq20 c_acq21 c_acq22 c_acq23 c_acq24 c_acq25 c_acq26 c_acq27 c_acq28 c_acq29 c_acq30 c_acq31 c_acq32 c_acq33 c_acq34 c_acq35 c_acq36 c_acq37 c_acq38 c_acq39 c_acq40 c_acq41 c_acq42 c_acq43 c_acq44 c_acq45 c_acq46 c_acq47 c_fine0 c_fine1 c_fine2 c_fine3 c_fine4 c_fine5 c_fine6 c_div_rst_n
+ q_therm0 q_therm1 q_therm2 q_therm3 q_therm4 q_therm5 q_therm6 q_therm7 q_therm8 q_therm9 q_therm10 q_therm11 q_therm12 q_therm13 q_therm14 q_therm15 q_therm16 q_therm17 q_therm18 q_therm19 q_sign q_done q_up q_dn vdd vss params: f0=3.75g kfine=-120k kacq=-3meg kcoarse=-24meg fine0=64 acq0=24 coarse0=16 tfirst=8n

* codes from the buffered bank bits
bfine fcode vss v = (1*v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6))/v(vdd)
bacq acode vss v = (v(acq0)+v(acq1)+v(acq2)+v(acq3)+v(acq4)+v(acq5)+v(acq6)+v(acq7)+v(acq8)+v(acq9)+v(acq10)+v(acq11)+v(acq12)+v(acq13)+v(acq14)+v(acq15)+v(acq16)+v(acq17)+v(acq18)+v(acq19)+v(acq20)+v(acq21)+v(acq22)+v(acq23)+v(acq24)+v(acq25)+v(acq26)+v(acq27)+v(acq28)+v(acq29)+v(acq30)+v(acq31)+v(acq32)+v(acq33)+v(acq34)+v(acq35)+v(acq36)+v(acq37)+v(acq38)+v(acq39)+v(acq40)+v(acq41)+v(acq42)+v(acq43)+v(acq44)+v(acq45)+v(acq46)+v(acq47))/v(vdd)
bcoarse ccode vss v = (1*v(coarse0) + 2*v(coarse1) + 4*v(coarse2) + 8*v(coarse3) + 16*v(coarse4))/v(vdd)

* frequency error against 30 x 125 MHz, integrated into a time shift in ps
bdf dfreq vss v = 1e-6*(f0 - 3.75g + kfine*(v(fcode)-fine0) + kacq*(v(acode)-acq0) + kcoarse*(v(ccode)-coarse0))
btau vss tau i = -1e-9*v(dfreq)*1e6/3.75e9*1e12*(v(div_rst_n) > 0.5*v(vdd) ? 1 : 0)
ctau tau vss 1e-9
rtau tau vss 1e12

* divider output from the shifted time base, held low in reset
bdiv div vss v = v(vdd)*0.5*(1 + tanh(59*sin(6.283185307*125e6*(time - tfirst - 1e-12*v(tau)))))*(v(div_rst_n) > 0.5*v(vdd) ? 1 : 0)
rdiv div vss 1meg
rclk clk_adc vss 1meg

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

* wire estimates
cw_div div vss 5f
cw_ref ref_t vss 10f
cw_divt div_t vss 10f
.ends kdc_pll_behav
