`timescale 1ns/10ps

// d_cosim maps its first connection to the most significant bit, so both vectors are
// listed in the order of the ports of the rb_cal view in benches/cosim/rb_cal.spice
module rb_cal_cosim (
  input  wire [12:0] din,
  output wire [9:0]  dout
);

  wire       clk, rst_n, en, recal, ovr, cmp, strobe;
  wire [5:0] code_in;
  wire [5:0] code;
  wire       ready, pd_n, cal_on, clk_cal;

  assign {clk, rst_n, en, recal, ovr, code_in[0], code_in[1], code_in[2], code_in[3],
          code_in[4], code_in[5], cmp, strobe} = din;
  assign dout = {code[0], code[1], code[2], code[3], code[4], code[5], ready, pd_n, cal_on,
                 clk_cal};

  rb_cal u_cal (.*);

endmodule
