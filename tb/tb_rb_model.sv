`timescale 1ns/1ps

module tb_rb_model;

  import rb_model_pkg::*;

  localparam real StepNs = 1.0;
  localparam real TargetHz = 500e3;
  localparam real ToneHz = 50e3;
  localparam real SettleNs = 3000.0;
  localparam real AnalysedNs = 20000.0;
  localparam int  ReadyLimit = 100;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       recal = 1'b0;
  logic       ovr = 1'b0;
  logic [5:0] code_in = 6'd0;
  wire  [5:0] code;
  wire        ready;
  wire        pd_n;
  wire        cal_on;
  wire        clk_cal;
  wire        cmp;
  wire        strobe;

  logic       run = 1'b0;
  real        vin = 0.0;
  real        vout;
  real        vtune;
  real        gm;
  real        go;
  real        residue;
  real        cmp_offset = 0.0;
  real        rep_error = 0.0;
  real        tau_vtune = 0.0;

  // options
  string      path;
  int         pin_code = -1;
  real        hd3_vpp = 0.0;
  int         draws = 0;
  int         seed = 1;

  rb_model_params params ();

  rb_cal dut (.*);

  rb_biquad_model #(.StepNs(StepNs)) model (
    .code(code), .clk_cal(clk_cal), .cmp(cmp), .strobe(strobe),
    .run(run), .vin(vin), .vout(vout),
    .tap(params.tap), .gm_rows(params.gm_rows), .gm_vtune(params.gm_vtune),
    .gm_value(params.gm_value), .go_value(params.go_value),
    .c1e(params.c1e), .c2e(params.c2e), .g1_other(params.g1_other), .g2(params.g2),
    .gm_ratio(params.gm_ratio), .tau_gm(params.tau_gm), .a3(params.a3), .csc(params.csc),
    .dv_ref(params.dv_ref), .c_int(params.c_int),
    .t_open(params.t_open), .t_win(params.t_win), .cmp_offset(cmp_offset), .rep_error(rep_error),
    .tau_vtune(tau_vtune),
    .vtune(vtune), .gm(gm), .go(go), .residue(residue)
  );

  // clock from the parameter file
  bit  clock_on = 1'b0;
  real high_ns;
  real low_ns;

  always begin
    wait (clock_on);
    #(low_ns) clk = 1'b1;
    #(high_ns) clk = 1'b0;
  end

  real ready_time = -1.0;

  always @(posedge ready) ready_time = $realtime;

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #300;
  endtask

  function automatic real f0_at(input int tap_code);
    return corner_frequency(model.gm_at(params.tap[tap_code]), params.gm_ratio, params.tau_gm,
                            params.c1e, params.c2e, params.g1_other, params.g2);
  endfunction

  // search from reset, en raised 300 ns after a rising edge
  task automatic search(output int found, output real ready_us);
    real en_time;

    rst_n = 1'b0;
    en = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
    ready_time = -1.0;
    en = 1'b1;
    en_time = $realtime;
    for (int cycle = 0; cycle < ReadyLimit && ready_time < 0.0; cycle++) @(posedge clk);
    if (ready_time < 0.0) $fatal(1, "ready did not rise within %0d clock periods", ReadyLimit);
    cycles(1);
    found = code;
    ready_us = (ready_time - en_time) / 1000.0;
  endtask

  // one tone at vin, single-bin DFT of one period after the settle
  // vin changes half a step off the filter's grid, and vout is read there, so each sample is
  // the node value of the grid point before it.
  task automatic tone(input real amplitude, output real hd3_dbc, output real gain_db);
    int  total;
    int  first;
    real phase;
    real re1 = 0.0;
    real im1 = 0.0;
    real re3 = 0.0;
    real im3 = 0.0;

    total = $rtoi((SettleNs + AnalysedNs) / StepNs);
    first = $rtoi(SettleNs / StepNs);
    run = 1'b1;
    #(StepNs / 2.0);
    for (int n = 0; n < total; n++) begin
      if (n >= first) begin
        phase = 2.0 * Pi * ToneHz * n * StepNs * Nanosecond;
        re1 += vout * $cos(phase);
        im1 -= vout * $sin(phase);
        re3 += vout * $cos(3.0 * phase);
        im3 -= vout * $sin(3.0 * phase);
      end
      vin = amplitude * $sin(2.0 * Pi * ToneHz * (n + 0.5) * StepNs * Nanosecond);
      #(StepNs);
    end
    run = 1'b0;
    vin = 0.0;
    hd3_dbc = 20.0 * $log10($sqrt(re3 * re3 + im3 * im3) / $sqrt(re1 * re1 + im1 * im1));
    gain_db = 20.0 * $log10(2.0 * $sqrt(re1 * re1 + im1 * im1) / (total - first) / amplitude);
  endtask

  initial begin
    int    found;
    real   ready_us;
    real   f0;
    real   hd3_dbc;
    real   gain_db;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "+params=FILE is required");
    void'($value$plusargs("code=%d", pin_code));
    void'($value$plusargs("hd3_vpp=%f", hd3_vpp));
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("tau_vtune=%f", tau_vtune));
    if ($test$plusargs("code=") && (pin_code < 0 || pin_code > 63)) $fatal(1, "+code must be 0 to 63");
    if ($test$plusargs("hd3_vpp=") && hd3_vpp <= 0.0) $fatal(1, "+hd3_vpp must be positive");
    if ($test$plusargs("draws=") && draws < 2) $fatal(1, "+draws needs at least 2 draws");
    if (tau_vtune < 0.0) $fatal(1, "+tau_vtune must not be negative");

    // rst_n and en start unknown, so the asynchronous resets see a falling edge
    #1;
    rst_n = 1'b0;
    en = 1'b0;
    params.read(path);
    cmp_offset = params.cmp_offset;
    rep_error = params.rep_error;
    high_ns = params.duty / params.f_clk / Nanosecond;
    low_ns = (1.0 - params.duty) / params.f_clk / Nanosecond;
    $display("corner %s, temp %g, f_clk %g Hz, duty %g", params.corner, params.temp, params.f_clk,
             params.duty);
    clock_on = 1'b1;

    // code in use
    if (pin_code >= 0) begin
      ovr = 1'b1;
      code_in = pin_code;
      cycles(1);
      found = pin_code;
    end else begin
      search(found, ready_us);
      $display("model_code = %0d", found);
      $display("model_ready_us = %.3f", ready_us);
    end
    if (code !== found) $fatal(1, "code %0d at the DAC, %0d expected", code, found);

    f0 = f0_at(found);
    $display("model_vtune_mv = %.4f", params.tap[found] * 1e3);
    $display("model_gm_us = %.5f", model.gm_at(params.tap[found]) * 1e6);
    $display("model_go_us = %.6f", model.go_at(params.tap[found]) * 1e6);
    $display("model_f0_khz = %.4f", f0 / 1e3);
    $display("model_f0_err_pct = %.4f", (f0 / TargetHz - 1.0) * 100.0);
    $display("model_q = %.5f", filter_q(model.gm_at(params.tap[found]), params.gm_ratio, params.c1e,
                                        params.c2e, params.g1_other, params.g2));

    // distortion
    if (hd3_vpp > 0.0) begin
      #(20.0 * tau_vtune / Nanosecond);  // vtune settled
      tone(hd3_vpp / 2.0, hd3_dbc, gain_db);
      $display("model_hd3_dbc = %.3f", hd3_dbc);
      $display("model_gain_db = %.5f", gain_db);
    end

    // mismatch draws
    if (draws > 0) begin
      int  code_min;
      int  code_max;
      real errors [$];
      real sum;
      real mean;
      real spread;
      real error_min;
      real error_max;

      code_min = 63;
      code_max = 0;
      sum = 0.0;
      spread = 0.0;
      ovr = 1'b0;
      for (int draw = 1; draw <= draws; draw++) begin
        cmp_offset = params.cmp_offset + params.sigma_cmp * $dist_normal(seed, 0, 1000000) / 1e6;
        rep_error = params.rep_error + params.sigma_rep * $dist_normal(seed, 0, 1000000) / 1e6;
        search(found, ready_us);
        f0 = f0_at(found);
        errors.push_back((f0 / TargetHz - 1.0) * 100.0);
        $display("draw %0d code %0d f0_khz %.4f", draw, found, f0 / 1e3);
        if (found < code_min) code_min = found;
        if (found > code_max) code_max = found;
      end
      error_min = errors[0];
      error_max = errors[0];
      foreach (errors[k]) begin
        sum += errors[k];
        if (errors[k] < error_min) error_min = errors[k];
        if (errors[k] > error_max) error_max = errors[k];
      end
      mean = sum / draws;
      foreach (errors[k]) spread += (errors[k] - mean) * (errors[k] - mean);
      $display("model_draw_code_min = %0d", code_min);
      $display("model_draw_code_max = %0d", code_max);
      $display("model_draw_f0_err_pct_mean = %.4f", mean);
      $display("model_draw_f0_err_pct_sigma = %.4f", $sqrt(spread / (draws - 1)));
      $display("model_draw_f0_err_pct_min = %.4f", error_min);
      $display("model_draw_f0_err_pct_max = %.4f", error_max);
    end

    $display("ALL DONE");
    $finish;
  end

endmodule
