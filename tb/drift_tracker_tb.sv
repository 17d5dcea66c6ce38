`timescale 1ns/1ps
// Runs the drift tracker against a settling fine code: learning both ways and at a rail, tracking, limits and rail steps.
module drift_tracker_tb;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               coarse_load = 1'b0;
  logic [5:0]         coarse_in = 6'd32;
  logic               ratio_load = 1'b0;
  logic [12:0]        ratio_in = 13'd1096;
  logic               learn_start = 1'b0;
  logic               abort = 1'b0;
  logic               rail_enable = 1'b0;
  logic               track_enable = 1'b0;
  logic [20:0]        integrator;
  logic [8:0]         fine;
  logic [5:0]         coarse, coarse_next;
  logic               offset_load;
  logic signed [13:0] offset;
  logic [12:0]        ratio;
  logic               learn_done, learn_reject, rail_stuck, track_limit;

  int failures = 0;
  int checks = 0;

  drift_tracker dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .coarse_load  (coarse_load),
    .coarse_in    (coarse_in),
    .ratio_load   (ratio_load),
    .ratio_in     (ratio_in),
    .learn_start  (learn_start),
    .abort        (abort),
    .rail_enable  (rail_enable),
    .track_enable (track_enable),
    .integrator   (integrator),
    .fine         (fine),
    .coarse       (coarse),
    .coarse_next  (coarse_next),
    .offset_load  (offset_load),
    .offset       (offset),
    .ratio        (ratio),
    .learn_done   (learn_done),
    .learn_reject (learn_reject),
    .rail_stuck   (rail_stuck),
    .track_limit  (track_limit)
  );

  always #5 clk = !clk;

  task automatic expect_value(input string label, input int actual, input int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", label, actual, expected);
    end
  endtask

  task automatic expect_near(input string label, input real actual, input real expected, input real tolerance);
    checks++;
    if (actual < expected - tolerance || actual > expected + tolerance) begin
      failures++;
      $display("FAIL %s: %0.3f, expected %0.3f", label, actual, expected);
    end
  endtask

  // LOOP MODEL
  // The fine code needed is base + (coarse - pivot) R + drift t. An offset jumps the code
  // on its edge, and the loop then closes a fifth of the gap each cycle.
  real base = 300.0, pivot = 32.0, true_ratio = 74.2, drift = 0.0, value = 300.0;
  bit  hold_rail = 1'b0;

  always @(posedge clk) begin
    if (offset_load) value = value + real'(offset) / 16.0;
    base  = base + drift;
    value = value + 0.2 * (base + (real'(coarse) - pivot) * true_ratio - value);
    if (hold_rail) value = 600.0;
  end

  real clamped;

  always @* begin
    clamped    = value < 0.0 ? 0.0 : (value > 511.0 ? 511.0 : value);
    fine       = 9'($rtoi(clamped + 0.5));
    integrator = 21'($rtoi(clamped * 4096.0));
  end

  task automatic start_at(input int code, input real code_base, input real ratio_true, input real design_ratio);
    @(negedge clk);
    coarse_in   = 6'(code);
    coarse_load = 1'b1;
    ratio_in    = 13'($rtoi(design_ratio * 16.0));
    ratio_load  = 1'b1;
    pivot       = code;
    base        = code_base;
    value       = code_base;
    true_ratio  = ratio_true;
    @(negedge clk);
    coarse_load = 1'b0;
    ratio_load  = 1'b0;
  endtask

  task automatic learn(output int first_coarse, output int cycles);
    @(negedge clk);
    learn_start = 1'b1;
    @(negedge clk);
    learn_start  = 1'b0;
    first_coarse = -1;
    cycles       = -1;
    for (int k = 0; k < 400; k++) begin
      @(posedge clk);
      #1;
      if (first_coarse < 0 && coarse != 6'(int'(pivot))) first_coarse = coarse;
      if (learn_done) begin
        cycles = k + 2;
        break;
      end
    end
  endtask

  int first_coarse, cycles, steps, limit_seen, stuck_seen;

  initial begin
    #12 rst_n = 1'b1;

    // LEARNING
    // Fine above mid-range: the first step is down, and R comes within 1% of the tank's.
    start_at(32, 300.0, 74.2, 68.5);
    learn(first_coarse, cycles);
    expect_value("learning ends", cycles > 0, 1);
    expect_value("learning cycles", cycles, 260);
    expect_value("first step down from fine 300", first_coarse, 31);
    expect_value("coarse back after learning", coarse, 32);
    expect_value("accepted", learn_reject, 0);
    expect_near("R learned from fine 300", ratio / 16.0, 74.2, 0.74);

    // Fine below mid-range: the first step is up.
    start_at(20, 180.0, 81.0, 68.5);
    learn(first_coarse, cycles);
    expect_value("first step up from fine 180", first_coarse, 21);
    expect_near("R learned from fine 180", ratio / 16.0, 81.0, 0.81);

    // At code 63 the step is down whatever the fine code.
    start_at(63, 180.0, 74.2, 68.5);
    learn(first_coarse, cycles);
    expect_value("first step down from code 63", first_coarse, 62);

    // A step that drives the fine code into a rail is rejected, and R keeps its value.
    start_at(32, 250.0, 300.0, 68.5);
    learn(first_coarse, cycles);
    expect_value("rail rejects the measurement", learn_reject, 1);
    expect_value("R unchanged after a rejection", ratio, 1096);

    // TRACKING
    // The drift of the 1 ms ramp (0.0106 LSB a cycle) pushes fine past 3/4 three times.
    // R starts 10% low. The drift over the 96 cycles between the two means leaves R
    // about one LSB low.
    start_at(40, 300.0, 74.2, 66.8);
    drift = 0.0106;
    @(negedge clk);
    track_enable = 1'b1;
    steps = 0;
    for (int k = 0; k < 30000 && steps < 3; k++) begin
      @(posedge clk);
      #1;
      if (offset_load) begin
        steps++;
        expect_value($sformatf("step %0d offset is down", steps), offset < 0, 1);
      end
    end
    repeat (200) @(posedge clk);
    #1;
    expect_value("three tracking steps", steps, 3);
    expect_value("coarse after three steps", coarse, 37);
    expect_near("R refined by tracking", ratio / 16.0, 74.2 - 1.0, 0.75);
    expect_value("no limit while steps remain", track_limit, 0);

    // At code 0 the step is due but cannot be made.
    @(negedge clk);
    track_enable = 1'b0;
    start_at(0, 300.0, 74.2, 74.2);
    drift = 0.05;
    @(negedge clk);
    track_enable = 1'b1;
    limit_seen = 0;
    for (int k = 0; k < 4000; k++) begin
      @(posedge clk);
      #1;
      limit_seen |= track_limit;
      expect_value("no step at code 0", offset_load, 0);
    end
    expect_value("limit flag at code 0", limit_seen, 1);
    @(negedge clk);
    track_enable = 1'b0;
    drift = 0.0;

    // ACQUISITION RAIL
    // 64 cycles at the upper rail step down once with -R; at code 0 the rail is stuck.
    start_at(10, 300.0, 74.2, 74.2);
    hold_rail = 1'b1;
    @(negedge clk);
    rail_enable = 1'b1;
    steps = 0;
    for (int k = 0; k < 66; k++) begin
      @(posedge clk);
      #1;
      if (offset_load) begin
        steps++;
        expect_value("rail step offset", offset, -1187);
      end
    end
    expect_value("one step after 64 cycles at the rail", steps, 1);
    expect_value("rail step moves coarse down", coarse, 9);
    @(negedge clk);
    rail_enable = 1'b0;
    start_at(0, 300.0, 74.2, 74.2);
    @(negedge clk);
    rail_enable = 1'b1;
    stuck_seen = 0;
    for (int k = 0; k < 70; k++) begin
      @(posedge clk);
      #1;
      stuck_seen += rail_stuck;
    end
    expect_value("rail stuck at code 0", stuck_seen, 1);
    expect_value("coarse stays at 0", coarse, 0);

    $display("drift_tracker_tb checks = %0d", checks);
    $display("drift_tracker_tb failures = %0d", failures);
    $finish;
  end

endmodule
