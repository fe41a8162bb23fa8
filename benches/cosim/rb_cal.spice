* rb_cal as its gate-level netlist in Icarus through d_cosim, for the whole-circuit transients.
* Every crossing passes an sg13g2_buf_1 at transistor level on vddc, so the analog blocks see a
* real driver and load. The model line with the compiled image comes from make netlist.
.include build/synth/rb_cal_cosim.model

.subckt rb_cal clk rst_n en recal ovr code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 cmp strobe
+ code0 code1 code2 code3 code4 code5 ready pd_n cal_on clk_cal vddc vss

* input buffers
xbi0 clk_i clk vddc vss sg13g2_buf_1
xbi1 rst_n_i rst_n vddc vss sg13g2_buf_1
xbi2 en_i en vddc vss sg13g2_buf_1
xbi3 recal_i recal vddc vss sg13g2_buf_1
xbi4 ovr_i ovr vddc vss sg13g2_buf_1
xbi5 ci0_i code_in0 vddc vss sg13g2_buf_1
xbi6 ci1_i code_in1 vddc vss sg13g2_buf_1
xbi7 ci2_i code_in2 vddc vss sg13g2_buf_1
xbi8 ci3_i code_in3 vddc vss sg13g2_buf_1
xbi9 ci4_i code_in4 vddc vss sg13g2_buf_1
xbi10 ci5_i code_in5 vddc vss sg13g2_buf_1
xbi11 cmp_i cmp vddc vss sg13g2_buf_1
xbi12 strobe_i strobe vddc vss sg13g2_buf_1

* logic
ain [clk_i rst_n_i en_i recal_i ovr_i ci0_i ci1_i ci2_i ci3_i ci4_i ci5_i cmp_i strobe_i]
+ [dclk drst den drecal dovr dci0 dci1 dci2 dci3 dci4 dci5 dcmp dstrobe] to_logic
alogic [dclk drst den drecal dovr dci0 dci1 dci2 dci3 dci4 dci5 dcmp dstrobe]
+ [dc0 dc1 dc2 dc3 dc4 dc5 dready dpd dcal dclkc] rb_cal_vvp
aout [dc0 dc1 dc2 dc3 dc4 dc5 dready dpd dcal dclkc]
+ [c0_o c1_o c2_o c3_o c4_o c5_o ready_o pd_n_o cal_on_o clk_cal_o] to_analog

* output buffers
xbo0 code0 c0_o vddc vss sg13g2_buf_1
xbo1 code1 c1_o vddc vss sg13g2_buf_1
xbo2 code2 c2_o vddc vss sg13g2_buf_1
xbo3 code3 c3_o vddc vss sg13g2_buf_1
xbo4 code4 c4_o vddc vss sg13g2_buf_1
xbo5 code5 c5_o vddc vss sg13g2_buf_1
xbo6 ready ready_o vddc vss sg13g2_buf_1
xbo7 pd_n pd_n_o vddc vss sg13g2_buf_1
xbo8 cal_on cal_on_o vddc vss sg13g2_buf_1
xbo9 clk_cal clk_cal_o vddc vss sg13g2_buf_1

.model to_logic adc_bridge in_low={vddc/2} in_high={vddc/2}
.model to_analog dac_bridge out_low=0 out_high={vddc} t_rise=0.2n t_fall=0.2n
.ends rb_cal
