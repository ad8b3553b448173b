* kdc_pll with behavioural oscillator and divider

.subckt kdc_pll_behav ref_in clk_adc c_coarse0 c_coarse1 c_coarse2 c_coarse3 c_coarse4 c_acq0 c_acq1 c_acq2 c_acq3 c_acq4 c_acq5 c_acq6 c_acq7 c_acq8 c_acq9 c_acq10 c_acq11 c_acq12 c_acq13 c_acq14 c_acq15 c_acq16 c_acq17 c_acq18 c_acq19 c_acq20 c_acq21 c_acq22 c_acq23 c_acq24 c_acq25 c_acq26 c_acq27 c_acq28 c_acq29 c_acq30 c_acq31 c_acq32 c_acq33 c_acq34 c_acq35 c_acq36 c_acq37 c_acq38 c_acq39 c_acq40 c_acq41 c_acq42 c_acq43 c_acq44 c_acq45 c_acq46 c_acq47 c_fine0 c_fine1 c_fine2 c_fine3 c_fine4 c_fine5 c_fine6 c_div_rst_n c_bias_fast
+ q_therm0 q_therm1 q_therm2 q_therm3 q_therm4 q_therm5 q_therm6 q_therm7 q_therm8 q_therm9 q_therm10 q_therm11 q_therm12 q_therm13 q_therm14 q_therm15 q_therm16 q_therm17 q_therm18 q_therm19 q_sign q_done q_up q_dn vdd vss params: f0=3.75g kfine=-120k kacq=-3meg kcoarse=-24meg fine0=64 acq0=24 coarse0=16 tfirst=8n

* codes from the logic's bank words
* The oscillator reads the words straight, because its code inputs load nothing. The transistor
* deck's kit drivers cost 40 % of this run and moved no edge by more than 0.7 ps over 40 cycles
* at typ.
bfine fcode vss v = (1*v(c_fine0) + 2*v(c_fine1) + 4*v(c_fine2) + 8*v(c_fine3) + 16*v(c_fine4) + 32*v(c_fine5) + 64*v(c_fine6))/v(vdd)
bacq acode vss v = (v(c_acq0)+v(c_acq1)+v(c_acq2)+v(c_acq3)+v(c_acq4)+v(c_acq5)+v(c_acq6)+v(c_acq7)+v(c_acq8)+v(c_acq9)+v(c_acq10)+v(c_acq11)+v(c_acq12)+v(c_acq13)+v(c_acq14)+v(c_acq15)+v(c_acq16)+v(c_acq17)+v(c_acq18)+v(c_acq19)+v(c_acq20)+v(c_acq21)+v(c_acq22)+v(c_acq23)+v(c_acq24)+v(c_acq25)+v(c_acq26)+v(c_acq27)+v(c_acq28)+v(c_acq29)+v(c_acq30)+v(c_acq31)+v(c_acq32)+v(c_acq33)+v(c_acq34)+v(c_acq35)+v(c_acq36)+v(c_acq37)+v(c_acq38)+v(c_acq39)+v(c_acq40)+v(c_acq41)+v(c_acq42)+v(c_acq43)+v(c_acq44)+v(c_acq45)+v(c_acq46)+v(c_acq47))/v(vdd)
bcoarse ccode vss v = (1*v(c_coarse0) + 2*v(c_coarse1) + 4*v(c_coarse2) + 8*v(c_coarse3) + 16*v(c_coarse4))/v(vdd)

* frequency error against 30 x 125 MHz, integrated into a time shift in ps
bdf dfreq vss v = 1e-6*(f0 - 3.75g + kfine*(v(fcode)-fine0) + kacq*(v(acode)-acq0) + kcoarse*(v(ccode)-coarse0))
btau vss tau i = -1e-9*v(dfreq)*1e6/3.75e9*1e12*(v(c_div_rst_n) > 0.5*v(vdd) ? 1 : 0)
ctau tau vss 1e-9
rtau tau vss 1e12

* divider output from the shifted time base, held low in reset
bdiv div vss v = v(vdd)*0.5*(1 + tanh(59*sin(6.283185307*125e6*(time - tfirst - 1e-12*v(tau)))))*(v(c_div_rst_n) > 0.5*v(vdd) ? 1 : 0)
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

* wire estimates
cw_div div vss 5f
cw_ref ref_t vss 10f
cw_divt div_t vss 10f
.ends kdc_pll_behav
