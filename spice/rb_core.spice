.subckt rb_core inp inn outp outn vcm ibias code0 code1 code2 code3 code4 code5 pd_n cal_on clk_cal
+ cmp strobe vdda vddc vss

* logic to analog levels
xlsb0 code0 b0 bb0 vddc vdda vss rb_ls_up
xlsb1 code1 b1 bb1 vddc vdda vss rb_ls_up
xlsb2 code2 b2 bb2 vddc vdda vss rb_ls_up
xlsb3 code3 b3 bb3 vddc vdda vss rb_ls_up
xlsb4 code4 b4 bb4 vddc vdda vss rb_ls_up
xlsb5 code5 b5 bb5 vddc vdda vss rb_ls_up
xlsen pd_n en en_b vddc vdda vss rb_ls_up
xlscal cal_on cal cal_b vddc vdda vss rb_ls_up
xlsclk clk_cal clkc clkc_b vddc vdda vss rb_ls_up

* bias and tuning voltage
xbias ibias en cal ib1 ib2 ib3 ib4 ib5 ib6 idac vcm vrefp vrefn vdda vss rb_bias
xdac idac b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vtune en vdda vss rb_dac
xcvt vtune vss cparasitic c=20f

* filter
xfilt inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 en vdda vss rb_biquad

* replica, timer, integration node and comparator
xrep vrefp vrefn vcm intp intn vtune ib5 win winb az azb cal vdda vss rb_rep
xtim clkc cal strobeb ib6 win winb ev az azb vdda vss rb_timer
xsc intp intn vrefp vrefn az azb cal vdda vss rb_scres
xcmp intp intn ev up up_b strobeb cal vdda vss rb_cmp
xlsd up_b cmp vddc vss rb_ls_dn
xlss strobeb strobe vddc vss rb_ls_dn
.ends rb_core
