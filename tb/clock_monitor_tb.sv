`timescale 1ns/1fs
// Checks the clock monitor's window limits, its reference timeout and abort, the peak word and the headroom warning.
module clock_monitor_tb;

  logic              clk_ctl = 1'b0;
  logic              clk_div = 1'b0;
  logic              rst_n = 1'b0;
  logic              clear_n;
  logic              arm = 1'b0;
  logic              word_valid = 1'b0;
  logic signed [4:0] word = '0;
  logic              peak_clear = 1'b0;
  logic [8:0]        fine = 9'd256;
  logic [11:0]       div_count;
  logic              ref_timeout, ref_lost, freq_flag, clk_good, headroom;
  logic [11:0]       window_count;
  logic [4:0]        peak;

  int failures = 0;
  int checks = 0;

  assign clear_n = rst_n && !ref_timeout;

  clock_monitor dut (
    .clk_ctl      (clk_ctl),
    .clk_div      (clk_div),
    .rst_n        (rst_n),
    .clear_n      (clear_n),
    .arm          (arm),
    .word_valid   (word_valid),
    .word         (word),
    .peak_clear   (peak_clear),
    .fine         (fine),
    .div_count    (div_count),
    .ref_timeout  (ref_timeout),
    .ref_lost     (ref_lost),
    .freq_flag    (freq_flag),
    .clk_good     (clk_good),
    .window_count (window_count),
    .peak         (peak),
    .headroom     (headroom)
  );

  // CLOCKS
  // The reference can stop; the divided clock runs at a ratio of the reference, with its
  // edges 5 ns from the clk_ctl edges as in lock.
  bit  ref_running = 1'b1;
  real div_period = 10.0;

  initial begin
    #5;
    forever begin
      if (ref_running) clk_ctl = !clk_ctl;
      #5;
    end
  end

  initial begin
    forever begin
      clk_div = 1'b1;
      #(div_period / 2.0);
      clk_div = 1'b0;
      #(div_period / 2.0);
    end
  end

  task automatic expect_value(input string label, input int actual, input int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", label, actual, expected);
    end
  endtask

  // One window of 1024 cycles after the monitor is armed anew.
  task automatic window_with(input int counts, output int measured, output int flagged);
    div_period = 10.0 * 1024.0 / (counts + 0.5);
    @(negedge clk_ctl);
    arm = 1'b0;
    @(negedge clk_ctl);
    arm = 1'b1;
    repeat (2 * 1024 + 8) @(posedge clk_ctl);
    #1;
    measured = window_count;
    flagged  = freq_flag;
  endtask

  int measured, flagged, edges;
  int counts [6] = '{1021, 1022, 1024, 1025, 1026, 1027};

  initial begin
    #22 rst_n = 1'b1;

    // WINDOW LIMITS
    // Within two counts of 1024 the clock is good, beyond them it is flagged.
    foreach (counts[k]) begin
      window_with(counts[k], measured, flagged);
      checks++;
      if (measured < counts[k] - 1 || measured > counts[k] + 1) begin
        failures++;
        $display("FAIL window counted %0d for %0d", measured, counts[k]);
      end
      expect_value($sformatf("flag for %0d counted %0d", counts[k], measured), flagged,
                   measured < 1022 || measured > 1026);
      expect_value($sformatf("clk_good for %0d counted %0d", counts[k], measured), clk_good,
                   !(measured < 1022 || measured > 1026));
    end

    // REFERENCE TIMEOUT
    // The timeout rises on the 16th divided edge after the last clk_ctl edge, and clears
    // clk_good at once.
    div_period = 10.0;
    @(negedge clk_ctl);
    arm = 1'b0;
    @(negedge clk_ctl);
    arm = 1'b1;
    repeat (1100) @(posedge clk_ctl);
    #1;
    expect_value("good before the loss", clk_good, 1);
    @(posedge clk_ctl);
    ref_running = 1'b0;
    edges = 0;
    while (!ref_timeout && edges < 40) begin
      @(posedge clk_div);
      edges++;
      #0.1;
    end
    expect_value("divided edges to the timeout", edges, 16);
    expect_value("clk_good falls with the timeout", clk_good, 0);

    // On return the first clk_ctl edge already sees the loss, and the window restarts.
    repeat (100) @(posedge clk_div);
    #2.5 ref_running = 1'b1;
    @(posedge clk_ctl);
    #0.1;
    expect_value("loss seen on the first edge back", ref_lost, 1);
    repeat (10) @(posedge clk_ctl);
    #0.1;
    expect_value("loss clears after the return", ref_lost, 0);
    expect_value("timeout clears after the return", ref_timeout, 0);
    repeat (1040) @(posedge clk_ctl);
    #0.1;
    expect_value("no flag from the outage", freq_flag, 0);
    expect_value("good one window after the return", clk_good, 1);

    // PEAK WORD
    @(negedge clk_ctl);
    word_valid = 1'b1;
    word = -5'sd7;
    @(negedge clk_ctl);
    word = 5'sd3;
    @(negedge clk_ctl);
    word_valid = 1'b0;
    word = 5'sd11;
    @(negedge clk_ctl);
    expect_value("peak of -7, 3 and an invalid 11", peak, 7);
    peak_clear = 1'b1;
    @(negedge clk_ctl);
    peak_clear = 1'b0;
    expect_value("peak cleared", peak, 0);

    // HEADROOM
    fine = 9'd31;
    repeat (2) @(negedge clk_ctl);
    expect_value("headroom warning at 31", headroom, 1);
    fine = 9'd32;
    repeat (2) @(negedge clk_ctl);
    expect_value("no warning at 32", headroom, 0);
    fine = 9'd480;
    repeat (2) @(negedge clk_ctl);
    expect_value("headroom warning at 480", headroom, 1);
    arm = 1'b0;
    repeat (2) @(negedge clk_ctl);
    expect_value("no warning while disarmed", headroom, 0);

    $display("clock_monitor_tb checks = %0d", checks);
    $display("clock_monitor_tb failures = %0d", failures);
    $finish;
  end

endmodule
