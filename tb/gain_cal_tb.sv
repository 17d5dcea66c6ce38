`timescale 1ns/1ps
// Runs gain calibration against a phase model with the pipeline of pll_ctrl, at several loop gains.
module gain_cal_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  logic              abort = 1'b0;
  logic signed [4:0] word = '0;
  logic              open_loop;
  logic signed [4:0] open_offset;
  logic              done, reject, gain_load;
  logic [7:0]        kp, ki;

  int failures = 0;
  int checks = 0;

  gain_cal dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (start),
    .abort       (abort),
    .word        (word),
    .open_loop   (open_loop),
    .open_offset (open_offset),
    .done        (done),
    .reject      (reject),
    .gain_load   (gain_load),
    .kp          (kp),
    .ki          (ki)
  );

  always #5 clk = !clk;

  task automatic expect_value(input string label, input int actual, input int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", label, actual, expected);
    end
  endtask

  // PHASE MODEL
  // An offset shown in cycle c reaches the fine code on the edge that ends it. The phase
  // at the next reference edge, mid-cycle, takes half a cycle of the old code and half of
  // the new, and its word is registered on the edge after that. A positive offset makes
  // the DCO faster, so the word falls.
  real g = 0.11;          // half-steps per cycle per fine LSB
  real phase = 0.0;       // half-steps, positive when the reference leads
  real offset_now = 0.0, offset_old = 0.0;

  function automatic int quantise(input real error);
    int m = 0;
    for (int k = 0; k < 10; k++) if (error + 2.0 * (5 - k) > 0.0) m++;
    return 2 * m - 9;
  endfunction

  always @(posedge clk) begin
    phase       = phase - g * (offset_old + offset_now) / 2.0;
    word       <= 5'(quantise(phase));
    offset_old  = offset_now;
    offset_now  = open_loop ? real'(open_offset) : 0.0;
  end

  task automatic calibrate(output int result, output bit rejected, output int cycles);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    cycles = -1;
    for (int k = 0; k < 200; k++) begin
      @(posedge clk);
      #1;
      if (done) begin
        cycles = k + 2;
        break;
      end
    end
    result   = kp;
    rejected = reject;
  endtask

  int  result, cycles;
  bit  rejected;
  real product, mean;
  real gains [3] = '{0.066, 0.11, 0.19};

  initial begin
    #12 rst_n = 1'b1;

    // The words are quantised to a TDC step and the model has no noise to dither them, so a
    // single calibration is within 25% of Kp*g = 0.07, and the mean over start phases
    // within 10%.
    for (int n = 0; n < 3; n++) begin
      mean = 0.0;
      for (int start_phase = -3; start_phase <= 3; start_phase++) begin
        g     = gains[n];
        phase = start_phase * 0.7;
        calibrate(result, rejected, cycles);
        product = g * result / 64.0;
        mean    = mean + product / 7.0;
        expect_value($sformatf("g %0.3f accepted", g), rejected, 0);
        expect_value("ki equals kp", ki, kp);
        checks++;
        if (product < 0.07 * 0.75 || product > 0.07 * 1.25) begin
          failures++;
          $display("FAIL g %0.3f from phase %0d: Kp %0d/64, Kp*g %0.4f", g, start_phase, result, product);
        end
      end
      checks++;
      if (mean < 0.07 * 0.9 || mean > 0.07 * 1.1) begin
        failures++;
        $display("FAIL g %0.3f: mean Kp*g %0.4f", g, mean);
      end
      $display("g %0.3f: mean Kp*g %0.4f over 7 start phases", g, mean);
    end
    expect_value("calibration cycles", cycles, 8 * 6 + 2 + 1 + 14);

    // No response to the steps: rejected, no gain load.
    g = 0.0;
    calibrate(result, rejected, cycles);
    expect_value("flat words rejected", rejected, 1);

    // A response of the wrong sign is rejected too.
    g = -0.1;
    calibrate(result, rejected, cycles);
    expect_value("wrong sign rejected", rejected, 1);

    // An abort stops the steps and loads nothing.
    g = 0.11;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (20) @(posedge clk);
    @(negedge clk);
    abort = 1'b1;
    @(negedge clk);
    abort = 1'b0;
    #1;
    expect_value("open loop ends with the abort", open_loop, 0);
    cycles = 0;
    repeat (100) begin
      @(posedge clk);
      #1;
      cycles += gain_load;
    end
    expect_value("no gain load after an abort", cycles, 0);

    $display("gain_cal_tb checks = %0d", checks);
    $display("gain_cal_tb failures = %0d", failures);
    $finish;
  end

endmodule
