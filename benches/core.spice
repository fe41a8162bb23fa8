* analog core at a pin code: the code bits, power-up and the idle calibration pins
xdut inp inn outp outn vcm ibias code0 code1 code2 code3 code4 code5 pd_n cal_on clk_cal
+ cmp strobe vdda vddc 0 rb_core
vcode0 code0 0 {c0*vddc}
vcode1 code1 0 {c1*vddc}
vcode2 code2 0 {c2*vddc}
vcode3 code3 0 {c3*vddc}
vcode4 code4 0 {c4*vddc}
vcode5 code5 0 {c5*vddc}
vpd pd_n 0 {vddc}
vcal cal_on 0 0
vclkcal clk_cal 0 0
