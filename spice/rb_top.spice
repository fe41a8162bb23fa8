.subckt rb_top vdda vddc vss inp inn outp outn vcm ibias clk rst_n en recal ovr
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code0 code1 code2 code3 code4 code5 ready

* analog core first, so a deck of the core alone draws the same mismatch for it at one seed
xcore inp inn outp outn vcm ibias code0 code1 code2 code3 code4 code5 pd_n cal_on clk_cal
+ cmp strobe vdda vddc vss rb_core

xcal clk rst_n en recal ovr code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 cmp strobe
+ code0 code1 code2 code3 code4 code5 ready pd_n cal_on clk_cal vddc vss rb_cal

* clock input routing from the pin to the two clock gates, about 200 um
xcwk_in clk vss cparasitic c=20f

* code and enables into the analog, estimated routing
xcw0 code0 vss cparasitic c=5f
xcw1 code1 vss cparasitic c=5f
xcw2 code2 vss cparasitic c=5f
xcw3 code3 vss cparasitic c=5f
xcw4 code4 vss cparasitic c=5f
xcw5 code5 vss cparasitic c=5f
xcwp pd_n vss cparasitic c=5f
xcwc cal_on vss cparasitic c=5f
xcwk clk_cal vss cparasitic c=5f

.ends rb_top
