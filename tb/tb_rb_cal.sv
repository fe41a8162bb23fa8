`timescale 1ns/1ps

module tb_rb_cal;

  import rb_model_pkg::*;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       recal = 1'b0;
  logic       ovr = 1'b0;
  logic [5:0] code_in = 6'd0;
  wire        cmp;
  wire        strobe;
  wire  [5:0] code;
  wire        ready;
  wire        pd_n;
  wire        cal_on;
  wire        clk_cal;

  rb_cal dut (.*);

  // model of the analog: DAC, replica, comparator
  // The comparator resolves on the falling edge of the calibration clock, and the decision-done
  // strobe follows 30 ns later and clears on the rising edge. csc_scale moves the balance code.
  // With lag set the DAC applies the code of the previous window, as a slow vtune would.
  rb_model_params params ();

  real        csc_scale = 1.0;
  real        cmp_offset = 0.0;
  real        rep_error = 0.0;
  real        tau_vtune = 0.0;
  real        t_window;
  int         target = -1;
  bit         lag = 1'b0;
  logic [5:0] window_code = 6'd32;
  logic [5:0] previous_code = 6'd32;
  wire  [5:0] dac_code = lag ? previous_code : code;
  real        vout;
  real        vtune;
  real        gm;
  real        go;
  real        residue;

  rb_biquad_model model (
    .code(dac_code), .clk_cal(clk_cal), .cmp(cmp), .strobe(strobe),
    .run(1'b0), .vin(0.0), .vout(vout),
    .tap(params.tap), .gm_rows(params.gm_rows), .gm_vtune(params.gm_vtune),
    .gm_value(params.gm_value), .go_value(params.go_value),
    .c1e(params.c1e), .c2e(params.c2e), .g1_other(params.g1_other), .g2(params.g2),
    .gm_ratio(params.gm_ratio), .tau_gm(params.tau_gm), .a3(params.a3),
    .csc(params.csc * csc_scale), .dv_ref(params.dv_ref), .c_int(params.c_int),
    .t_open(params.t_open), .t_win(params.t_win), .cmp_offset(cmp_offset), .rep_error(rep_error),
    .tau_vtune(tau_vtune),
    .vtune(vtune), .gm(gm), .go(go), .residue(residue)
  );

  always @(posedge clk_cal) begin
    previous_code <= window_code;
    window_code <= code;
  end

  // clock from the parameter file
  bit  clock_on = 1'b0;
  real high_ns;
  real low_ns;

  always begin
    wait (clock_on);
    #(low_ns) clk = 1'b1;
    #(high_ns) clk = 1'b0;
  end

  // edge monitor
  // Outputs are sampled 200 ns after each rising edge, and inputs change 300 ns after it. Edge 0
  // is the first rising edge with pd_n high.
  int         failures = 0;
  int         x_outputs = 0;
  bit         check_x = 1'b0;
  int         edge_number = -1;
  int         ready_at = -1;
  int         start_at = -1;
  int         searches = 0;
  int         cal_edges = 0;
  int         cal_pulses = 0;
  bit         ready_before = 1'b0;
  bit         cal_before = 1'b0;
  logic [5:0] trace [0:127];

  always @(posedge clk) begin
    #200;
    if (check_x) begin
      for (int bit_index = 0; bit_index < 6; bit_index++)
        if (code[bit_index] !== 1'b0 && code[bit_index] !== 1'b1) x_outputs++;
      if (ready !== 1'b0 && ready !== 1'b1) x_outputs++;
      if (pd_n !== 1'b0 && pd_n !== 1'b1) x_outputs++;
      if (cal_on !== 1'b0 && cal_on !== 1'b1) x_outputs++;
      if (clk_cal !== 1'b0 && clk_cal !== 1'b1) x_outputs++;
    end
    if (pd_n) begin
      edge_number++;
      if (edge_number < 128) trace[edge_number] = code;
      if (ready && !ready_before) ready_at = edge_number;
      if (cal_on) cal_edges++;
      if (cal_on && !cal_before) begin
        searches++;
        start_at = edge_number;
      end
    end else begin
      edge_number = -1;
    end
    ready_before = ready;
    cal_before = cal_on;
  end

  always @(posedge clk_cal) cal_pulses++;

  always @(en or rst_n) begin
    #1;
    expect_true(pd_n === (en & rst_n), "pd_n follows en and rst_n without a clock");
  end

  // static decisions of the model
  function automatic bit up(input int tap_code);
    return replica_residue(model.gm_at(params.tap[tap_code]), rep_error, t_window,
                           params.csc * csc_scale, params.dv_ref, params.c_int) < cmp_offset;
  endfunction

  // highest code that steps up, 0 if none
  function automatic int balance();
    int highest = 0;

    for (int tap_code = 0; tap_code < 64; tap_code++) if (up(tap_code)) highest = tap_code;
    return highest;
  endfunction

  function automatic bit monotonic();
    for (int tap_code = 1; tap_code < 64; tap_code++) if (up(tap_code) && !up(tap_code - 1)) return 1'b0;
    return 1'b1;
  endfunction

  // reference search
  // The trial code starts at 32 and moves by the step list on each decision of the model. The
  // last decision steps down by one when the code is not below balance, so an exact comparator
  // ends on the highest code that steps up.
  function automatic int reference(input bit slow, input int edge_index);
    int steps [0:6] = '{16, 8, 4, 3, 2, 1, 1};
    int trial = 32;
    int previous = 32;
    int seen_code;
    bit step_up;

    for (int decision = 0; decision < edge_index - 2 && decision < 8; decision++) begin
      seen_code = slow ? previous : trial;
      step_up = up(seen_code);
      previous = trial;
      if (decision < 7) trial = step_up ? trial + steps[decision] : trial - steps[decision];
      else if (!step_up) trial = trial - 1;
      if (trial > 63) trial = 63;
      if (trial < 0) trial = 0;
    end
    return trial;
  endfunction

  // helpers
  task automatic expect_true(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s (target %0d, csc scale %.5f, code %0d, ready_at %0d, start_at %0d, searches %0d)",
               $time, what, target, csc_scale, code, ready_at, start_at, searches);
    end
  endtask

  // balance between goal - 1 and goal, below code 0 for goal 0 and above 63 for goal 64
  task automatic aim(input int goal);
    real gm_balance;

    target = goal;
    if (goal == 0) gm_balance = 0.99 * model.gm_at(params.tap[0]);
    else if (goal == 64) gm_balance = 1.01 * model.gm_at(params.tap[63]);
    else gm_balance = $sqrt(model.gm_at(params.tap[goal - 1]) * model.gm_at(params.tap[goal]));
    csc_scale = (gm_balance * (1.0 + rep_error) * t_window
                 - cmp_offset * params.c_int / params.dv_ref) / params.csc;
    expect_true(monotonic() && balance() == (goal > 0 ? goal - 1 : 0),
                $sformatf("balance of the model at target %0d", goal));
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #300;
  endtask

  task automatic clear_counts();
    ready_at = -1;
    start_at = -1;
    searches = 0;
    cal_edges = 0;
    cal_pulses = 0;
  endtask

  task automatic sleep();
    en = 1'b0;
    cycles(3);
  endtask

  task automatic wait_ready(input int limit);
    int count = 0;
    while (ready_at < 0 && count < limit) begin
      cycles(1);
      count++;
    end
    expect_true(ready_at >= 0, "ready rises");
  endtask

  // wake from power-down, with recal high at the first edge when asked
  task automatic power_up(input bit with_recal);
    clear_counts();
    recal = with_recal;
    en = 1'b1;
    cycles(1);
    recal = 1'b0;
    wait_ready(40);
    cycles(2);
  endtask

  // a recal while enabled keeps the old code until the middle code is loaded in the second step
  task automatic check_search(input bit slow, input int first, input string what,
                              input int from_edge = 0);
    expect_true(searches == 1, {what, ": exactly one search"});
    expect_true(start_at == first, {what, ": cal_on rises at the start edge"});
    expect_true(ready_at == first + 10, {what, ": ready rises ten edges after the start"});
    expect_true(cal_edges == 10, {what, ": cal_on high for ten edges"});
    for (int index = from_edge; index < 11; index++)
      expect_true(trace[first + index] == reference(slow, index), $sformatf("%s: code at edge %0d", what, index));
    expect_true(code == reference(slow, 10), {what, ": final code"});
    expect_true(ready === 1'b1 && cal_on === 1'b0, {what, ": ready high and cal_on low after the search"});
    expect_true(dut.valid === 1'b1, {what, ": valid set"});
  endtask

  task automatic check_wake(input int expected, input string what);
    expect_true(searches == 0 && cal_edges == 0 && cal_pulses == 0, {what, ": no search"});
    expect_true(ready_at == 2, {what, ": ready at the third edge"});
    for (int index = 0; index <= edge_number && index < 128; index++)
      expect_true(trace[index] == expected, $sformatf("%s: code at edge %0d", what, index));
  endtask

  initial begin
    int    expected;
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "+params=FILE is required");
    params.read(path);
    cmp_offset = params.cmp_offset;
    rep_error = params.rep_error;
    high_ns = params.duty / params.f_clk / Nanosecond;
    low_ns = (1.0 - params.duty) / params.f_clk / Nanosecond;
    t_window = params.t_win;
    clock_on = 1'b1;

    // reset with outputs known
    // rst_n and en start unknown, so the asynchronous resets see a falling edge.
    #1;
    rst_n = 1'b0;
    en = 1'b0;
    check_x = 1'b1;
    cycles(3);
    expect_true(code == 6'd32 && ready === 1'b0 && cal_on === 1'b0 && pd_n === 1'b0,
                "outputs in reset");
    rst_n = 1'b1;
    cycles(4);
    expect_true(dut.valid === 1'b0 && dut.code_kept == 6'd0, "rst_n clears code and valid");
    clear_counts();
    aim(20);
    en = 1'b1;
    #1;
    expect_true(code == 6'd32, "code 32 at the en edge without a valid code");
    cycles(1);
    wait_ready(40);
    cycles(2);
    check_x = 1'b0;
    check_search(1'b0, 0, "first search after reset");
    expect_true(cal_pulses == 10, "ten calibration clock pulses");

    // every target with an exact comparator
    for (int goal = 0; goal <= 64; goal++) begin
      sleep();
      aim(goal);
      power_up(1'b1);
      check_search(1'b0, 0, $sformatf("target %0d", goal));
      expect_true(reference(1'b0, 10) == balance(), "reference ends on the balance code");
    end

    // comparator that sees the previous window
    lag = 1'b1;
    foreach (trace[index]) trace[index] = 6'd0;
    for (int goal = 0; goal <= 64; goal += 3) begin
      sleep();
      aim(goal);
      power_up(1'b1);
      check_search(1'b1, 0, $sformatf("slow target %0d", goal));
    end
    lag = 1'b0;

    // balance of the parameter file
    sleep();
    csc_scale = 1.0;
    target = -1;
    expect_true(monotonic(), "parameter file: decisions step up only below the balance");
    power_up(1'b1);
    check_search(1'b0, 0, "parameter file");
    $display("parameter file: code %0d", code);

    // vtune following the DAC with a 60 ns lag
    tau_vtune = 60e-9;
    for (int goal = 2; goal <= 62; goal += 10) begin
      sleep();
      aim(goal);
      power_up(1'b1);
      check_search(1'b0, 0, $sformatf("vtune lag, target %0d", goal));
    end
    tau_vtune = 0.0;

    // wake with a valid code
    sleep();
    aim(41);
    power_up(1'b1);
    expected = balance();
    check_search(1'b0, 0, "search before wake");
    sleep();
    aim(10);
    en = 1'b1;
    #1;
    expect_true(code == expected, "retained code at the en edge");
    #299;
    clear_counts();
    cycles(12);
    check_wake(expected, "wake");

    // recal at the first edge after sleep
    sleep();
    aim(13);
    power_up(1'b1);
    cycles(20);
    expect_true(searches == 1, "recal at the first edge gives one search");
    expect_true(code == balance(), "recal at the first edge gives the new code");

    // recal held high
    sleep();
    clear_counts();
    aim(50);
    recal = 1'b1;
    en = 1'b1;
    cycles(40);
    recal = 1'b0;
    cycles(5);
    check_search(1'b0, 0, "recal held high");

    // recal edge while enabled
    clear_counts();
    aim(25);
    recal = 1'b1;
    cycles(1);
    recal = 1'b0;
    cycles(12);
    check_search(1'b0, start_at, "recal edge while enabled", 2);
    expect_true(trace[start_at + 2] == 6'd32 && start_at >= 0, "recal restarts from code 32");

    // recal during a search restarts it
    clear_counts();
    aim(60);
    recal = 1'b1;
    cycles(1);
    recal = 1'b0;
    cycles(4);
    aim(9);
    recal = 1'b1;
    cycles(1);
    recal = 1'b0;
    cycles(14);
    expect_true(searches == 1, "restart keeps cal_on high");
    expect_true(ready_at == start_at + 15, "restart ends ten edges after the second request");
    expect_true(trace[start_at + 7] == 6'd32, "restart applies code 32");
    expect_true(code == balance(), "restart gives the code of the new target");

    // search aborted at the third edge
    sleep();
    clear_counts();
    aim(35);
    recal = 1'b1;
    en = 1'b1;
    cycles(1);
    recal = 1'b0;
    cycles(2);
    en = 1'b0;
    cycles(3);
    expect_true(dut.valid === 1'b0, "aborted search leaves valid clear");
    power_up(1'b0);
    check_search(1'b0, 0, "search after an abort");

    // en falls before each edge of a search
    for (int stop = 1; stop <= 10; stop++) begin
      sleep();
      clear_counts();
      aim(3 + 6 * stop);
      recal = 1'b1;
      en = 1'b1;
      cycles(1);
      recal = 1'b0;
      cycles(stop - 1);
      en = 1'b0;
      cycles(3);
      expect_true(ready === 1'b0 && cal_on === 1'b0, $sformatf("stop %0d: cleared in power-down", stop));
      aim(62 - 5 * stop);
      en = 1'b1;
      #1;
      expect_true(code == 6'd32, $sformatf("stop %0d: code 32 at the en edge", stop));
      #299;
      clear_counts();
      wait_ready(40);
      cycles(2);
      check_search(1'b0, 0, $sformatf("stop %0d: fresh search", stop));
    end

    // override with a valid code
    expected = code;
    sleep();
    ovr = 1'b1;
    code_in = 6'd45;
    aim(5);
    power_up(1'b0);
    check_wake(45, "override with a valid code");
    clear_counts();
    recal = 1'b1;
    cycles(1);
    recal = 1'b0;
    cycles(12);
    expect_true(searches == 0 && code == 45, "recal ignored under override");
    ovr = 1'b0;
    cycles(12);
    expect_true(searches == 0 && code == expected, "retained code back after override");

    // override without a valid code
    rst_n = 1'b0;
    cycles(2);
    expect_true(ready === 1'b0 && cal_on === 1'b0 && code == 6'd32 && dut.valid === 1'b0
                && dut.code_kept == 6'd0, "rst_n clears code and valid while enabled");
    clear_counts();
    ovr = 1'b1;
    code_in = 6'd7;
    recal = 1'b1;
    rst_n = 1'b1;
    cycles(1);
    recal = 1'b0;
    wait_ready(40);
    cycles(8);
    check_wake(7, "override after reset");
    clear_counts();
    aim(30);
    ovr = 1'b0;
    cycles(1);
    wait_ready(40);
    cycles(2);
    check_search(1'b0, start_at, "search once override is released", 2);

    // ovr raised at every step of a search
    // Held for one edge, ovr falls before the aborted search's last strobe would have come. Under
    // ovr, ready marks the pin code three edges later, as in a wake without a valid code.
    for (int run = 0; run < 20; run++) begin
      int         stop;
      int         hold;
      logic [5:0] kept;
      int         abort_at;
      string      what;

      stop = run % 10 + 1;
      hold = run < 10 ? 4 : 1;
      what = $sformatf("ovr at step %0d for %0d edges", stop, hold);
      sleep();
      clear_counts();
      aim(40);
      recal = 1'b1;
      en = 1'b1;
      cycles(1);
      recal = 1'b0;
      cycles(stop - 1);
      expect_true(searches == 1 && cal_on === 1'b1 && ready === 1'b0 && dut.valid === 1'b0,
                  {what, ": search running before ovr"});
      kept = dut.code_kept;
      abort_at = edge_number + 1;
      code_in = 6'(5 * stop + 1);
      ovr = 1'b1;
      #1;
      expect_true(code == code_in && dut.trial == 6'd32, {what, ": pin code applied, trial cleared"});
      aim(62 - 5 * stop);
      for (int held = 0; held < hold; held++) begin
        cycles(1);
        expect_true(edge_number == abort_at + held, {what, ": edge count"});
        expect_true(code == code_in, $sformatf("%s: pin code at edge %0d after the abort", what, held));
        expect_true(cal_on === 1'b0 && dut.trial == 6'd32,
                    $sformatf("%s: search stopped at edge %0d after the abort", what, held));
        expect_true(dut.valid === 1'b0 && dut.code_kept == kept,
                    $sformatf("%s: no code kept at edge %0d after the abort", what, held));
        expect_true(ready === (held == 3),
                    $sformatf("%s: ready only for the pin code, at edge %0d after the abort", what, held));
      end
      expect_true(searches == 1 && cal_edges == stop, {what, ": search cut at the abort edge"});
      expect_true(ready_at == (hold == 4 ? abort_at + 3 : -1), {what, ": ready three edges after the abort"});
      clear_counts();
      ovr = 1'b0;
      #1;
      expect_true(code == 6'd32, {what, ": code 32 once ovr falls"});
      cycles(1);
      expect_true(start_at == abort_at + hold, {what, ": search starts at the first edge after ovr"});
      wait_ready(40);
      cycles(2);
      check_search(1'b0, start_at, {what, ": search after the abort"});
    end
    code_in = 6'd0;

    // reset while enabled forces a search
    rst_n = 1'b0;
    cycles(2);
    clear_counts();
    aim(44);
    rst_n = 1'b1;
    #1;
    expect_true(code == 6'd32, "code 32 after reset");
    #299;
    wait_ready(40);
    cycles(2);
    check_search(1'b0, 0, "search after reset while enabled");

    // reset with en low, then enabled, outputs known
    check_x = 1'b1;
    rst_n = 1'b0;
    en = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(4);
    en = 1'b1;
    cycles(6);
    check_x = 1'b0;

    $display("logic failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $display("ALL DONE");
    $finish;
  end

endmodule
