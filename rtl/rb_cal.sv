module rb_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       recal,
  input  logic       ovr,
  input  logic [5:0] code_in,
  input  logic       cmp,
  input  logic       strobe,
  output logic [5:0] code,
  output logic       ready,
  output logic       pd_n,
  output logic       cal_on,
  output logic       clk_cal
);

  localparam logic [5:0] MidCode = 6'd32;

  // step counts rising edges from the start edge; the strobe in step 2 loads the middle code,
  // and the strobes in steps 3 to 10 take the eight decisions
  localparam logic [3:0] LoadStep = 4'd2;
  localparam logic [3:0] LastStep = 4'd10;

  logic       gclk;
  logic       recal_q;
  logic       searching;
  logic [3:0] step;
  logic [5:0] trial;
  logic [5:0] code_kept;
  logic       valid;
  logic       request;
  logic       start;
  logic       finish;
  logic       abort;
  logic       trial_clr_n;
  logic [5:0] size;
  logic [6:0] sum_up;
  logic [6:0] sum_down;
  logic [5:0] next_trial;
  logic [5:0] final_code;

  assign pd_n = en & rst_n;
  // the trial code is held at the middle code in power-down and while ovr is high
  assign trial_clr_n = pd_n & ~ovr;
  assign cal_on = searching;

  // clock gates
  sg13g2_lgcp_1 u_gate_core (.GCLK(gclk), .CLK(clk), .GATE(pd_n));
  sg13g2_lgcp_1 u_gate_cal (.GCLK(clk_cal), .CLK(clk), .GATE(cal_on));

  // search requests
  // recal_q is cleared in power-down, so the edge detect reads the level of recal at the first
  // edge. A request during a search restarts it from the middle code. Requests are dropped while
  // ovr is high, and a missing valid flag starts a search as soon as ovr is low. ovr high at an
  // edge during a search aborts it as pd_n does: the step counter clears at that edge, the trial
  // code cleared as soon as ovr rose, and valid stays low, so the next edge with ovr low starts a
  // fresh search.
  assign request = recal & ~recal_q;
  assign start = ~ovr & (request | (~valid & ~searching));
  assign abort = searching & ovr;
  assign finish = searching & ~ovr & (step == LastStep);

  // trial code step
  always_comb begin
    case (step)
      4'd3:    size = 6'd16;
      4'd4:    size = 6'd8;
      4'd5:    size = 6'd4;
      4'd6:    size = 6'd3;
      4'd7:    size = 6'd2;
      4'd8:    size = 6'd1;
      4'd9:    size = 6'd1;
      default: size = 6'd0;
    endcase
  end

  assign sum_up = {1'b0, trial} + {1'b0, size};
  assign sum_down = {1'b0, trial} - {1'b0, size};
  assign next_trial = cmp ? (sum_up[6] ? 6'd63 : sum_up[5:0]) : (sum_down[6] ? 6'd0 : sum_down[5:0]);

  // the last decision only steps down, so the code ends below balance
  assign final_code = (cmp || trial == 6'd0) ? trial : trial - 6'd1;

  // sequencer
  always_ff @(posedge gclk or negedge pd_n) begin
    if (!pd_n) begin
      recal_q <= 1'b0;
      searching <= 1'b0;
      step <= 4'd0;
      ready <= 1'b0;
    end else begin
      recal_q <= recal;

      if (start) begin
        searching <= 1'b1;
        step <= 4'd1;
        ready <= 1'b0;
      end else if (abort) begin
        // as in power-down; under ovr the pin code then gets ready as in a wake
        searching <= 1'b0;
        step <= 4'd0;
        ready <= 1'b0;
      end else if (finish) begin
        searching <= 1'b0;
        ready <= 1'b1;
      end else if (searching) begin
        step <= step + 4'd1;
      end else if (!ready) begin
        // wake without a search, ready two edges after the first
        if (step == 4'd2) ready <= 1'b1;
        else step <= step + 4'd1;
      end
    end
  end

  // decisions
  // rb_cmp strobes a few ns after it resolves, well inside the low phase of clk, so the next
  // trial code reaches the DAC before the replica samples its loads for the coming window. The
  // strobe only comes while the comparator runs, and step only changes on rising edges of clk.
  // ovr clears the trial code asynchronously, since the strobe stops once a search is aborted;
  // ovr changes 300 ns after a rising edge of clk, at least 200 ns before any strobe.
  always_ff @(posedge strobe or negedge trial_clr_n) begin
    if (!trial_clr_n) trial <= MidCode;
    else if (searching && step == LoadStep) trial <= MidCode;
    else if (searching && step == LastStep) trial <= final_code;
    else if (searching && step > LoadStep) trial <= next_trial;
  end

  // retained through power-down
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      code_kept <= 6'd0;
      valid <= 1'b0;
    end else if (start) begin
      valid <= 1'b0;
    end else if (finish) begin
      code_kept <= trial;
      valid <= 1'b1;
    end
  end

  assign code = ovr ? code_in : (valid ? code_kept : trial);

endmodule
