`timescale 1ns/1ps
// Runs gain calibration in a closed phase-domain loop with seeded edge jitter, at the three corners' steps.
module gain_cal_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  logic              abort = 1'b0;
  logic signed [4:0] word_q = '0;
  logic signed [4:0] word_seen;
  logic [7:0]        kp_now = 8'd40;
  logic signed [1:0] dither;
  logic              done, reject, gain_load;
  logic [7:0]        kp, ki;
  logic signed [1:0] dither_late, dither_later;
  logic              done_late, reject_late, load_late, done_later, reject_later, load_later;
  logic [7:0]        kp_late, ki_late, kp_later, ki_later;

  int failures = 0;
  int checks = 0;

  gain_cal dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .abort     (abort),
    .word      (word_seen),
    .kp_now    (kp_now),
    .dither    (dither),
    .done      (done),
    .reject    (reject),
    .gain_load (gain_load),
    .kp        (kp),
    .ki        (ki)
  );

  // Two copies that take each word's sign one and two cycles later than the design does.
  // They see the same words and only their sums are read.
  gain_cal #(.WordLag(2)) dut_late (
    .clk (clk), .rst_n (rst_n), .start (start), .abort (abort), .word (word_seen), .kp_now (kp_now),
    .dither (dither_late), .done (done_late), .reject (reject_late), .gain_load (load_late),
    .kp (kp_late), .ki (ki_late)
  );

  gain_cal #(.WordLag(3)) dut_later (
    .clk (clk), .rst_n (rst_n), .start (start), .abort (abort), .word (word_seen), .kp_now (kp_now),
    .dither (dither_later), .done (done_later), .reject (reject_later), .gain_load (load_later),
    .kp (kp_later), .ki (ki_later)
  );

  always #5 clk = !clk;

  task automatic expect_value(input string label, input int actual, input int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", label, actual, expected);
    end
  endtask

  task automatic expect_true(input bit condition, input string label);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", label);
    end
  endtask

  // LOOP MODEL
  // Each rising clk edge is the capture, half a cycle after reference edge n: the word of
  // edge n goes to the filter, which loads fine = round(I + Kp w) + dither on this edge, and
  // is registered for gain_cal. The divided edge n+1 then takes half a cycle of the previous
  // code and half of the new one. A higher code runs the DCO faster, so the edge comes
  // earlier and the word falls. The edge jitter is Gaussian and seeded.
  real step_ps     = 5.26;     // TDC step
  real shift_ps    = 0.393;    // edge shift of one fine LSB held for one cycle
  real jitter_ps   = 0.5;      // white edge jitter, rms
  real walk_ps     = 0.05;     // DCO phase walk per cycle, rms
  real lock_code   = 256.3;    // fine code that holds the frequency
  real kp_model    = 40.0 / 64.0;
  real ki_model    = 40.0 / 4096.0;
  bit  invert_word = 1'b0;
  int  seed        = 1;

  real late_ps = 0.0;          // divided edge behind the reference
  real integral = 256.3;
  real code_old = 256.0;
  real error_ps;

  // Detector statistics
  bit  collect = 1'b0;
  real error_sum, error_square;
  int  error_count;

  function automatic int quantise(input real error);
    int m = 0;
    for (int k = 0; k < 10; k++) if (error >= step_ps * (k - 4)) m++;
    return 2 * m - 9;
  endfunction

  function automatic real gaussian(input real sigma);
    return sigma * real'($dist_normal(seed, 0, 100000)) / 100000.0;
  endfunction

  assign word_seen = invert_word ? -word_q : word_q;

  always @(posedge clk) begin
    int  word;
    real code_new;
    error_ps = late_ps + gaussian(jitter_ps);
    word     = quantise(error_ps);
    integral = integral + ki_model * word;
    code_new = $floor(integral + kp_model * word + 0.5) + real'(dither);
    late_ps  = late_ps - shift_ps * ((code_old + code_new) / 2.0 - lock_code) + gaussian(walk_ps);
    code_old = code_new;
    word_q  <= 5'(word);
    if (collect) begin
      error_sum    = error_sum + error_ps;
      error_square = error_square + error_ps * error_ps;
      error_count++;
    end
  end

  // Small-signal gain of the word for a Gaussian error of the measured mean and sigma, in
  // half-steps per cycle per LSB: each code edge's word step times the density there.
  function automatic real describing_gain();
    real mean, sigma, total, z;
    mean  = error_sum / error_count;
    sigma = $sqrt(error_square / error_count - mean * mean);
    total = 0.0;
    for (int k = 0; k < 10; k++) begin
      z     = (step_ps * (k - 4) - mean) / sigma;
      total = total + 2.0 * $exp(-z * z / 2.0) / ($sqrt(2.0 * 3.14159265358979) * sigma);
    end
    return total * shift_ps;
  endfunction

  task automatic calibrate(output int result, output bit rejected, output int cycles);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    cycles = -1;
    for (int k = 0; k < 17000; k++) begin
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

  // Settles at the reset gains, calibrates, then runs the loop at the calibrated gains and
  // measures its detector error.
  task automatic corner_case(input string name, input real step, input real shift, input int seed_in,
                             output real product, output int cycles);
    int  result;
    bit  rejected;
    real g;
    step_ps    = step;
    shift_ps   = shift;
    seed       = seed_in;
    kp_model   = 40.0 / 64.0;
    ki_model   = 40.0 / 4096.0;
    kp_now     = 8'd40;
    late_ps    = 0.0;
    repeat (2000) @(posedge clk);
    calibrate(result, rejected, cycles);
    expect_value({name, " accepted"}, rejected, 0);
    expect_value({name, " ki equals kp"}, ki, kp);

    kp_model    = result / 64.0;
    ki_model    = result / 4096.0;
    repeat (1000) @(posedge clk);
    error_sum    = 0.0;
    error_square = 0.0;
    error_count  = 0;
    collect      = 1'b1;
    repeat (8192) @(posedge clk);
    collect = 1'b0;
    g       = describing_gain();
    product = g * result / 64.0;
    checks++;
    if (product < 0.07 * 0.75 || product > 0.07 * 1.25) begin
      failures++;
      $display("FAIL %s: Kp %0d/64, locked gain %0.4f, Kp*g %0.4f", name, result, g, product);
    end
    $display("%s seed %0d: Kp %0d/64, locked gain %0.4f from the detector error, Kp*g %0.4f, sum %0d",
             name, seed_in, result, g, product, dut.sum_q);
  endtask

  int  result, cycles, aligned, late, later;
  bit  rejected;
  real product;
  string names [3] = '{"typ", "slow", "fast"};
  real steps [3] = '{5.26, 7.53, 4.09};
  real shifts [3] = '{0.393, 0.310, 0.482};

  initial begin
    #12 rst_n = 1'b1;

    // CORNERS
    for (int n = 0; n < 3; n++) begin
      for (int s = 1; s <= 2; s++) begin
        corner_case(names[n], steps[n], shifts[n], 17 * n + s, product, cycles);
      end
    end
    expect_value("calibration cycles", cycles, 16384 + 1 + 18 + 1);

    // ALIGNMENT
    // The sum of the last calibration against the copies that read each word's sign one
    // and two cycles late: the design's alignment must give the largest sum.
    kp_model = 40.0 / 64.0;
    ki_model = 40.0 / 4096.0;
    calibrate(result, rejected, cycles);
    aligned = dut.sum_q;
    late    = dut_late.sum_q;
    later   = dut_later.sum_q;
    $display("alignment: sum %0d with the sign one cycle after its dither, %0d two cycles, %0d three",
             aligned, late, later);
    expect_true(aligned > 4 * (late < 0 ? -late : late), "a sign one cycle late reads under a quarter of the sum");
    expect_true(later < -aligned / 2, "a sign two cycles late reads the opposite sum");

    // No response to the dither: rejected, no gain load.
    shift_ps = 0.0;
    late_ps  = 0.0;
    calibrate(result, rejected, cycles);
    expect_value("flat words rejected", rejected, 1);
    $display("flat words: sum %0d", dut.sum_q);

    // A response of the wrong sign is rejected too.
    shift_ps    = 0.393;
    invert_word = 1'b1;
    repeat (500) @(posedge clk);
    calibrate(result, rejected, cycles);
    expect_value("wrong sign rejected", rejected, 1);
    invert_word = 1'b0;

    // An abort stops the dither and loads nothing.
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
    expect_value("dither ends with the abort", dither, 0);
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
