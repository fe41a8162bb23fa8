`timescale 1ns/1ps

package rb_model_pkg;

  localparam real Pi = 3.141592653589793;
  localparam real Nanosecond = 1e-9;

  // unknown analog value, as x is for logic
  localparam real Unknown = 0.0 / 0.0;

  function automatic bit is_unknown(input real value);
    return value != value;
  endfunction

  // one OTA, differential output current
  function automatic real ota_current(input real gm, input real a3, input real v);
    return gm * (v - a3 * v * v * v);
  endfunction

  // |H(j 2 pi f)|, H(s) = gs^2 / ((G1 + s C1e)(G2 + s C2e) + gs^2)
  // gs = gm_ratio gm / (1 + s tau_gm) is Gm1 to Gm3 in place, G1 = gm + g1_other.
  function automatic real filter_gain(input real f, input real gm, input real gm_ratio,
                                      input real tau_gm, input real c1e, input real c2e,
                                      input real g1_other, input real g2);
    real w;
    real g1;
    real lag;
    real gr;
    real gi;
    real re;
    real im;

    w = 2.0 * Pi * f;
    g1 = gm + g1_other;
    lag = 1.0 + w * w * tau_gm * tau_gm;
    gr = gm_ratio * gm / lag;
    gi = -gm_ratio * gm * w * tau_gm / lag;
    re = g1 * g2 - w * w * c1e * c2e + gr * gr - gi * gi;
    im = w * (g1 * c2e + g2 * c1e) + 2.0 * gr * gi;
    return (gr * gr + gi * gi) / $sqrt(re * re + im * im);
  endfunction

  // -3 dB frequency, bisection on the exact gain
  function automatic real corner_frequency(input real gm, input real gm_ratio, input real tau_gm,
                                           input real c1e, input real c2e, input real g1_other,
                                           input real g2);
    real low;
    real high;
    real middle;
    real target;

    if (is_unknown(gm)) return Unknown;
    low = 10e3;
    high = 10e6;
    target = filter_gain(0.0, gm, gm_ratio, tau_gm, c1e, c2e, g1_other, g2) / $sqrt(2.0);
    if (!(filter_gain(low, gm, gm_ratio, tau_gm, c1e, c2e, g1_other, g2) > target
          && filter_gain(high, gm, gm_ratio, tau_gm, c1e, c2e, g1_other, g2) < target))
      $fatal(1, "corner frequency outside 10 kHz to 10 MHz (gm %g S)", gm);
    while (high - low > 1e-6 * low) begin
      middle = 0.5 * (low + high);
      if (filter_gain(middle, gm, gm_ratio, tau_gm, c1e, c2e, g1_other, g2) > target)
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // leaves the lag tau_gm out
  function automatic real filter_q(input real gm, input real gm_ratio, input real c1e,
                                   input real c2e, input real g1_other, input real g2);
    real g1;
    real gs;

    g1 = gm + g1_other;
    gs = gm_ratio * gm;
    return $sqrt(c1e * c2e * (gs * gs + g1 * g2)) / (g1 * c2e + g2 * c1e);
  endfunction

  // replica integration node at the end of a window; positive when gm is too large
  function automatic real replica_residue(input real gm, input real rep_error, input real t_window,
                                          input real csc, input real dv_ref, input real c_int);
    return dv_ref * (gm * (1.0 + rep_error) * t_window - csc) / c_int;
  endfunction

endpackage

module rb_dac_model (
  input  logic [5:0] code,
  input  real        tap [0:63],
  input  real        tau,
  input  real        step_ns,
  output real        vtune = rb_model_pkg::Unknown
);

  import rb_model_pkg::*;

  real vtap = Unknown;

  always @* vtap = $isunknown(code) ? Unknown : tap[code];

  // first-order lag, stepped with its exact exponential
  always begin
    if (tau > 0.0) begin
      #(step_ns);
      if (is_unknown(vtune)) vtune = vtap;
      else vtune = vtap + (vtune - vtap) * $exp(-step_ns * Nanosecond / tau);
    end else begin
      vtune = vtap;
      @(vtap or tau);
    end
  end

endmodule

module rb_ota_model #(
  parameter int MaxRows = 32
) (
  input  real vtune,
  input  int  rows,
  input  real row_vtune [0:MaxRows-1],
  input  real row_gm [0:MaxRows-1],
  input  real row_go [0:MaxRows-1],
  output real gm,
  output real go
);

  import rb_model_pkg::*;

  // piecewise-linear in vtune between the rows
  function automatic int segment(input real v);
    int k;

    if (v < row_vtune[0] || v > row_vtune[rows - 1])
      $fatal(1, "vtune %g V outside the gm rows, %g to %g V", v, row_vtune[0], row_vtune[rows - 1]);
    k = 0;
    while (k < rows - 2 && v > row_vtune[k + 1]) k++;
    return k;
  endfunction

  function automatic real interpolate(input real v, input real y0, input real y1, input int k);
    return y0 + (y1 - y0) * (v - row_vtune[k]) / (row_vtune[k + 1] - row_vtune[k]);
  endfunction

  function automatic real gm_at(input real v);
    int k;

    if (is_unknown(v) || rows < 2) return Unknown;
    k = segment(v);
    return interpolate(v, row_gm[k], row_gm[k + 1], k);
  endfunction

  function automatic real go_at(input real v);
    int k;

    if (is_unknown(v) || rows < 2) return Unknown;
    k = segment(v);
    return interpolate(v, row_go[k], row_go[k + 1], k);
  endfunction

  assign gm = gm_at(vtune);
  assign go = go_at(vtune);

endmodule

// two integrator nodes, four OTAs with the cubic
// Gm1, Gm2 and Gm3 carry gm_ratio and a first-order lag tau_gm; Gm4 follows the table's gm
// at once, since the measured node-1 admittance already holds its lag.
module rb_filter_model #(
  parameter real StepNs = 1.0
) (
  input  logic run,
  input  real  vin,
  input  real  gm,
  input  real  gm_ratio,
  input  real  tau_gm,
  input  real  a3,
  input  real  c1e,
  input  real  c2e,
  input  real  g1_other,
  input  real  g2,
  output real  v1 = 0.0,
  output real  v2 = 0.0
);

  import rb_model_pkg::*;

  localparam int MaxIterations = 50;

  // lagged output currents of Gm1, Gm2 and Gm3
  real i1 = 0.0;
  real i2 = 0.0;
  real i3 = 0.0;

  // midpoint value of a lag state over a step of h, solved in closed form
  // With tau_gm = 0 it is the driving current itself, and the denominator stays h.
  function automatic real lag_midpoint(input real i_now, input real v_mid, input real h);
    return (2.0 * tau_gm * i_now + h * ota_current(gm_ratio * gm, a3, v_mid))
           / (2.0 * tau_gm + h);
  endfunction

  // Gm1 in, Gm3 back from node 2, Gm4 damping
  function automatic real node1_current(input real i1_now, input real i3_now, input real v1_now);
    return i1_now - i3_now - ota_current(gm, a3, v1_now) - g1_other * v1_now;
  endfunction

  // Gm2 from node 1
  function automatic real node2_current(input real i2_now, input real v2_now);
    return i2_now - g2 * v2_now;
  endfunction

  // implicit midpoint rule, solved by fixed-point iteration
  // vin is read as the value at the middle of the step, so a source updates it half a step off
  // the grid of this loop.
  task automatic advance();
    real h;
    real next1;
    real next2;
    real mid1;
    real mid2;
    real mid_i1;
    real mid_i2;
    real mid_i3;
    real new1;
    real new2;
    real change;
    int  iteration;

    h = StepNs * Nanosecond;
    next1 = v1;
    next2 = v2;
    for (iteration = 0; iteration < MaxIterations; iteration++) begin
      mid1 = 0.5 * (v1 + next1);
      mid2 = 0.5 * (v2 + next2);
      mid_i1 = lag_midpoint(i1, vin, h);
      mid_i2 = lag_midpoint(i2, mid1, h);
      mid_i3 = lag_midpoint(i3, mid2, h);
      new1 = v1 + h * node1_current(mid_i1, mid_i3, mid1) / c1e;
      new2 = v2 + h * node2_current(mid_i2, mid2) / c2e;
      change = $abs(new1 - next1) + $abs(new2 - next2);
      next1 = new1;
      next2 = new2;
      if (change <= 1e-14 * ($abs(new1) + $abs(new2))) break;
    end
    if (iteration == MaxIterations)
      $fatal(1, "filter step of %g ns did not converge (gm %g S, c1e %g F, c2e %g F)", StepNs, gm,
             c1e, c2e);

    // lag states from the midpoints of the converged step
    mid1 = 0.5 * (v1 + next1);
    mid2 = 0.5 * (v2 + next2);
    i1 = 2.0 * lag_midpoint(i1, vin, h) - i1;
    i2 = 2.0 * lag_midpoint(i2, mid1, h) - i2;
    i3 = 2.0 * lag_midpoint(i3, mid2, h) - i3;
    v1 = next1;
    v2 = next2;
  endtask

  // nodes and lags rest at zero while the filter is not run
  always begin
    if (run !== 1'b1) begin
      v1 = 0.0;
      v2 = 0.0;
      i1 = 0.0;
      i2 = 0.0;
      i3 = 0.0;
      @(run);
    end else begin
      #(StepNs);
      if (run === 1'b1) advance();
    end
  end

endmodule

// replica OTA and the integration node over a window of t_win, opened t_open after each rising
// edge of clk by the timer, whatever the clock's duty
module rb_replica_model #(
  parameter int MaxRows = 32
) (
  input  logic clk,
  input  real  vtune,
  input  int   rows,
  input  real  row_vtune [0:MaxRows-1],
  input  real  row_gm [0:MaxRows-1],
  input  real  row_go [0:MaxRows-1],
  input  real  rep_error,
  input  real  csc,
  input  real  dv_ref,
  input  real  c_int,
  input  real  t_open,
  input  real  t_win,
  output logic window = 1'b0,
  output real  residue
);

  import rb_model_pkg::*;

  real window_start = -1.0;  // no window yet
  real last_change;
  real last_vtune;
  real area;
  real vtune_window = Unknown;
  real t_window = Unknown;
  real gm;

  rb_ota_model #(.MaxRows(MaxRows)) ota (
    .vtune(vtune_window), .rows(rows), .row_vtune(row_vtune), .row_gm(row_gm), .row_go(row_go),
    .gm(gm), .go()
  );

  // vtune averaged over the window
  always @(posedge clk) begin
    #(t_open / Nanosecond);
    window_start = $realtime;
    last_change = window_start;
    last_vtune = vtune;
    area = 0.0;
    window = 1'b1;
    #(t_win / Nanosecond);
    area += last_vtune * ($realtime - last_change);
    vtune_window = area / ($realtime - window_start);
    t_window = t_win;
    window = 1'b0;
  end

  always @(vtune) begin
    if (window === 1'b1) begin
      area += last_vtune * ($realtime - last_change);
      last_change = $realtime;
      last_vtune = vtune;
    end
  end

  assign residue = replica_residue(gm, rep_error, t_window, csc, dv_ref, c_int);

endmodule

// rb_cmp: decision 2 ns after the window closes, strobe at 30 ns, cleared at the rising edge
module rb_cmp_model #(
  parameter real ResolveNs = 2.0,
  parameter real StrobeNs = 30.0
) (
  input  logic clk,
  input  logic window,
  input  real  residue,
  input  real  offset,
  output logic cmp = 1'b0,
  output logic strobe = 1'b0
);

  always @(negedge window) begin
    #(ResolveNs) cmp = residue < offset;
    #(StrobeNs - ResolveNs) strobe = 1'b1;
  end

  always @(posedge clk) strobe = 1'b0;

endmodule

module rb_biquad_model #(
  parameter int  MaxRows = 32,
  parameter real StepNs = 1.0
) (
  // tuning
  input  logic [5:0] code,
  input  logic       clk_cal,
  output logic       cmp,
  output logic       strobe,

  // signal path
  input  logic       run,
  input  real        vin,
  output real        vout,

  // parameters
  input  real        tap [0:63],
  input  int         gm_rows,
  input  real        gm_vtune [0:MaxRows-1],
  input  real        gm_value [0:MaxRows-1],
  input  real        go_value [0:MaxRows-1],
  input  real        c1e,
  input  real        c2e,
  input  real        g1_other,
  input  real        g2,
  input  real        gm_ratio,
  input  real        tau_gm,
  input  real        a3,
  input  real        csc,
  input  real        dv_ref,
  input  real        c_int,
  input  real        t_open,
  input  real        t_win,
  input  real        cmp_offset,
  input  real        rep_error,
  input  real        tau_vtune,

  // probes
  output real        vtune,
  output real        gm,
  output real        go,
  output real        residue
);

  real v1;
  logic window;

  rb_dac_model dac (.code(code), .tap(tap), .tau(tau_vtune), .step_ns(StepNs), .vtune(vtune));

  rb_ota_model #(.MaxRows(MaxRows)) ota (
    .vtune(vtune), .rows(gm_rows), .row_vtune(gm_vtune), .row_gm(gm_value), .row_go(go_value),
    .gm(gm), .go(go)
  );

  rb_filter_model #(.StepNs(StepNs)) filter (
    .run(run), .vin(vin), .gm(gm), .gm_ratio(gm_ratio), .tau_gm(tau_gm), .a3(a3), .c1e(c1e),
    .c2e(c2e), .g1_other(g1_other), .g2(g2), .v1(v1), .v2(vout)
  );

  rb_replica_model #(.MaxRows(MaxRows)) replica (
    .clk(clk_cal), .vtune(vtune), .rows(gm_rows), .row_vtune(gm_vtune), .row_gm(gm_value),
    .row_go(go_value), .rep_error(rep_error), .csc(csc), .dv_ref(dv_ref), .c_int(c_int),
    .t_open(t_open), .t_win(t_win), .window(window), .residue(residue)
  );

  rb_cmp_model comparator (.clk(clk_cal), .window(window), .residue(residue), .offset(cmp_offset),
                           .cmp(cmp), .strobe(strobe));

  // static figures at a tap voltage, for benches
  function automatic real gm_at(input real v);
    return ota.gm_at(v);
  endfunction

  function automatic real go_at(input real v);
    return ota.go_at(v);
  endfunction

endmodule
