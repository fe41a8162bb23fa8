`timescale 1ns/10ps

module tb_rb_cal;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       recal = 1'b0;
  logic       ovr = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic       cmp = 1'b0;
  logic       strobe = 1'b0;
  wire  [5:0] code;
  wire        ready;
  wire        pd_n;
  wire        cal_on;
  wire        clk_cal;

  rb_cal dut (.*);

  always #500 clk = ~clk;

  // comparator model
  // The latch resolves on the falling edge of the calibration clock, and the decision-done strobe
  // follows 30 ns later and clears on the rising edge. With lag set it compares the code of the
  // previous window, as a slow vtune would.
  int         target = 0;
  bit         lag = 1'b0;
  logic [5:0] seen = 6'd32;

  always @(negedge clk_cal) begin
    cmp <= lag ? (int'(seen) < target) : (int'(code) < target);
    seen <= code;
    #30 strobe = 1'b1;
  end

  always @(posedge clk_cal) strobe = 1'b0;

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

  // reference search
  // The trial code starts at 32 and moves by the step list on each decision. The last decision
  // steps down by one when the code is not below balance, so an exact comparator ends on
  // target - 1 (clamped at 0).
  function automatic int reference(input int goal, input bit slow, input int edge_index);
    int steps [0:6] = '{16, 8, 4, 3, 2, 1, 1};
    int trial = 32;
    int previous = 32;
    int seen_code;
    bit up;

    for (int decision = 0; decision < edge_index - 2 && decision < 8; decision++) begin
      seen_code = slow ? previous : trial;
      up = seen_code < goal;
      previous = trial;
      if (decision < 7) trial = up ? trial + steps[decision] : trial - steps[decision];
      else if (!up) trial = trial - 1;
      if (trial > 63) trial = 63;
      if (trial < 0) trial = 0;
    end
    return trial;
  endfunction

  // helpers
  task automatic expect_true(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s (target %0d, code %0d, ready_at %0d, start_at %0d, searches %0d)",
               $time, what, target, code, ready_at, start_at, searches);
    end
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
  task automatic check_search(input int goal, input bit slow, input int first, input string what,
                              input int from_edge = 0);
    expect_true(searches == 1, {what, ": exactly one search"});
    expect_true(start_at == first, {what, ": cal_on rises at the start edge"});
    expect_true(ready_at == first + 10, {what, ": ready rises ten edges after the start"});
    expect_true(cal_edges == 10, {what, ": cal_on high for ten edges"});
    for (int index = from_edge; index < 11; index++)
      expect_true(trace[first + index] == reference(goal, slow, index), $sformatf("%s: code at edge %0d", what, index));
    expect_true(code == reference(goal, slow, 10), {what, ": final code"});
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
    int expected;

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
    target = 20;
    en = 1'b1;
    #1;
    expect_true(code == 6'd32, "code 32 at the en edge without a valid code");
    cycles(1);
    wait_ready(40);
    cycles(2);
    check_x = 1'b0;
    check_search(20, 1'b0, 0, "first search after reset");
    expect_true(cal_pulses == 10, "ten calibration clock pulses");

    // every target with an exact comparator
    for (int goal = 0; goal <= 64; goal++) begin
      sleep();
      target = goal;
      power_up(1'b1);
      check_search(goal, 1'b0, 0, $sformatf("target %0d", goal));
      expect_true(reference(goal, 1'b0, 10) == (goal > 0 ? goal - 1 : 0),
                  "reference ends below balance");
    end

    // comparator that sees the previous window
    lag = 1'b1;
    foreach (trace[index]) trace[index] = 6'd0;
    for (int goal = 0; goal <= 64; goal += 3) begin
      sleep();
      target = goal;
      power_up(1'b1);
      check_search(goal, 1'b1, 0, $sformatf("slow target %0d", goal));
    end
    lag = 1'b0;

    // wake with a valid code
    sleep();
    target = 41;
    power_up(1'b1);
    expected = 40;
    check_search(41, 1'b0, 0, "search before wake");
    sleep();
    target = 10;
    en = 1'b1;
    #1;
    expect_true(code == expected, "retained code at the en edge");
    #299;
    clear_counts();
    cycles(12);
    check_wake(expected, "wake");

    // recal at the first edge after sleep
    sleep();
    target = 13;
    power_up(1'b1);
    cycles(20);
    expect_true(searches == 1, "recal at the first edge gives one search");
    expect_true(code == 12, "recal at the first edge gives the new code");

    // recal held high
    sleep();
    clear_counts();
    target = 50;
    recal = 1'b1;
    en = 1'b1;
    cycles(40);
    recal = 1'b0;
    cycles(5);
    check_search(50, 1'b0, 0, "recal held high");

    // recal edge while enabled
    clear_counts();
    target = 25;
    recal = 1'b1;
    cycles(1);
    recal = 1'b0;
    cycles(12);
    check_search(25, 1'b0, start_at, "recal edge while enabled", 2);
    expect_true(trace[start_at + 2] == 6'd32 && start_at >= 0, "recal restarts from code 32");

    // recal during a search restarts it
    clear_counts();
    target = 60;
    recal = 1'b1;
    cycles(1);
    recal = 1'b0;
    cycles(4);
    target = 9;
    recal = 1'b1;
    cycles(1);
    recal = 1'b0;
    cycles(14);
    expect_true(searches == 1, "restart keeps cal_on high");
    expect_true(ready_at == start_at + 15, "restart ends ten edges after the second request");
    expect_true(trace[start_at + 7] == 6'd32, "restart applies code 32");
    expect_true(code == 8, "restart gives the code of the new target");

    // search aborted at the third edge
    sleep();
    clear_counts();
    target = 35;
    recal = 1'b1;
    en = 1'b1;
    cycles(1);
    recal = 1'b0;
    cycles(2);
    en = 1'b0;
    cycles(3);
    expect_true(dut.valid === 1'b0, "aborted search leaves valid clear");
    power_up(1'b0);
    check_search(35, 1'b0, 0, "search after an abort");

    // en falls before each edge of a search
    for (int stop = 1; stop <= 10; stop++) begin
      sleep();
      clear_counts();
      target = 3 + 6 * stop;
      recal = 1'b1;
      en = 1'b1;
      cycles(1);
      recal = 1'b0;
      cycles(stop - 1);
      en = 1'b0;
      cycles(3);
      expect_true(ready === 1'b0 && cal_on === 1'b0, $sformatf("stop %0d: cleared in power-down", stop));
      target = 62 - 5 * stop;
      en = 1'b1;
      #1;
      expect_true(code == 6'd32, $sformatf("stop %0d: code 32 at the en edge", stop));
      #299;
      clear_counts();
      wait_ready(40);
      cycles(2);
      check_search(62 - 5 * stop, 1'b0, 0, $sformatf("stop %0d: fresh search", stop));
    end

    // override with a valid code
    expected = code;
    sleep();
    ovr = 1'b1;
    code_in = 6'd45;
    target = 5;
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
    target = 30;
    ovr = 1'b0;
    cycles(1);
    wait_ready(40);
    cycles(2);
    check_search(30, 1'b0, start_at, "search once override is released", 2);

    // reset while enabled forces a search
    rst_n = 1'b0;
    cycles(2);
    clear_counts();
    target = 44;
    rst_n = 1'b1;
    #1;
    expect_true(code == 6'd32, "code 32 after reset");
    #299;
    wait_ready(40);
    cycles(2);
    check_search(44, 1'b0, 0, "search after reset while enabled");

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
