`timescale 1ns/1ps
// Runs the loop filter through a fixed word sequence against a real-valued model of the PI law.
module loop_filter_tb;

  localparam real KpReset = 0.625;
  localparam real KiReset = 0.625 / 64.0;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              enable = 1'b1;
  logic              update = 1'b0;
  logic              hold = 1'b0;
  logic              acquire = 1'b0;
  logic              preset_load = 1'b0;
  logic [20:0]       preset = '0;
  logic              gain_load = 1'b0;
  logic [7:0]        kp_in = '0;
  logic [7:0]        ki_in = '0;
  logic signed [5:0] word = '0;
  logic [8:0]        fine, fine_next;
  logic [20:0]       integrator;
  logic [7:0]        kp, ki;

  int  failures = 0;
  int  checks = 0;
  int  seed = 11;
  real model_integral = 0.0;
  real model_fine = 0.0;
  real model_kp = KpReset;
  real model_ki = KiReset;

  loop_filter dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .enable      (enable),
    .update      (update),
    .hold        (hold),
    .acquire     (acquire),
    .preset_load (preset_load),
    .preset      (preset),
    .gain_load   (gain_load),
    .kp_in       (kp_in),
    .ki_in       (ki_in),
    .word        (word),
    .fine        (fine),
    .fine_next   (fine_next),
    .integrator  (integrator),
    .kp          (kp),
    .ki          (ki)
  );

  always #5 clk = ~clk;

  // REFERENCE MODEL
  function automatic real clamp(real value, real low, real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  task automatic model_edge();
    real kp_now, ki_now;
    kp_now = model_kp * (acquire ? 4.0 : 1.0);
    ki_now = model_ki * (acquire ? 8.0 : 1.0);
    if (!enable || preset_load) begin
      model_integral = clamp(preset / 4096.0, 0.0, 511.0);
      model_fine     = $floor(model_integral + 0.5);
    end else if (update) begin
      if (!hold) begin
        model_integral = clamp(model_integral + ki_now * word, 0.0, 511.0);
      end
      model_fine = clamp($floor(model_integral + kp_now * word + 0.5), 0.0, 511.0);
    end
    if (gain_load) begin
      model_kp = kp_in / 64.0;
      model_ki = ki_in / 4096.0;
    end
  endtask

  // STIMULUS
  logic [8:0] fine_expected_next;

  task automatic compare(input string label);
    checks++;
    if (real'(fine) != model_fine || real'(integrator) / 4096.0 != model_integral
        || fine != fine_expected_next) begin
      failures++;
      $display("FAIL %s word=%0d fine=%0d model=%0.0f integrator=%0.6f model=%0.6f",
               label, word, fine, model_fine, integrator / 4096.0, model_integral);
    end
  endtask

  task automatic step(input int value, input string label);
    @(negedge clk);
    word = 6'(value);
    #1;
    fine_expected_next = fine_next;
    @(posedge clk);
    model_edge();
    #1;
    compare(label);
  endtask

  task automatic expect_fine(input int expected, input string label);
    checks++;
    if (int'(fine) != expected) begin
      failures++;
      $display("FAIL %s fine=%0d expected=%0d", label, fine, expected);
    end
  endtask

  function automatic int random_word();
    int count;
    count = $unsigned($random(seed)) % 11;
    return ($random(seed) & 1) ? 2 * count + 1 : -(2 * count + 1);
  endfunction

  initial begin
    // RESET VALUES
    #12;
    checks++;
    if (kp !== 8'd40 || ki !== 8'd40 || fine !== 9'd0 || integrator !== 21'd0) begin
      failures++;
      $display("FAIL reset kp=%0d ki=%0d fine=%0d integrator=%0d", kp, ki, fine, integrator);
    end
    rst_n = 1'b1;

    // PRESET
    preset      = 21'(240 * 4096);
    preset_load = 1'b1;
    step(0, "preset");
    preset_load = 1'b0;
    update      = 1'b1;

    // HAND-WORKED STEPS
    // 240 + 5 * 40/4096 + 5 * 40/64 rounds to 243, then 240.0488 - 7 * 40/4096 - 7 * 40/64 to 236.
    step(5, "first word");
    expect_fine(243, "first word by hand");
    step(-7, "second word");
    expect_fine(236, "second word by hand");

    // RANDOM WORDS
    for (int k = 0; k < 200; k++) begin
      step(random_word(), "random");
    end

    // SATURATION, HIGH END
    acquire = 1'b1;
    for (int k = 0; k < 220; k++) begin
      step(21, "acquire up");
    end
    expect_fine(511, "top rail");
    checks++;
    if (integrator != 21'(511 * 4096)) begin
      failures++;
      $display("FAIL integrator not at the top rail: %0d", integrator);
    end
    acquire = 1'b0;
    step(-1, "off the top");
    expect_fine(510, "off the top by hand");

    // SATURATION, LOW END
    acquire = 1'b1;
    for (int k = 0; k < 400; k++) begin
      step(-21, "acquire down");
    end
    expect_fine(0, "bottom rail");
    checks++;
    if (integrator != 21'd0) begin
      failures++;
      $display("FAIL integrator not at the bottom rail: %0d", integrator);
    end
    acquire = 1'b0;
    step(3, "off the bottom");
    expect_fine(2, "off the bottom by hand");

    // ACQUISITION GAINS FROM MID RANGE
    preset      = 21'(300 * 4096 + 1024);
    preset_load = 1'b1;
    step(9, "preset over a word");
    expect_fine(300, "preset over a word by hand");
    preset_load = 1'b0;
    acquire     = 1'b1;
    for (int k = 0; k < 60; k++) begin
      step(random_word(), "acquire random");
    end
    acquire = 1'b0;

    // HOLD
    hold = 1'b1;
    for (int k = 0; k < 20; k++) begin
      step(random_word(), "hold");
    end
    hold = 1'b0;

    // NO UPDATE
    update = 1'b0;
    for (int k = 0; k < 5; k++) begin
      step(21, "no update");
    end
    update = 1'b1;

    // OPEN LOOP
    enable = 1'b0;
    preset = 21'(100 * 4096 + 1024);
    for (int k = 0; k < 5; k++) begin
      step(-21, "open loop");
    end
    expect_fine(100, "open loop by hand");
    preset = 21'(300 * 4096 + 3072);
    for (int k = 0; k < 5; k++) begin
      step(21, "open loop second preset");
    end
    expect_fine(301, "second preset by hand");
    preset = 21'h1fffff;
    step(0, "preset above the rail");
    expect_fine(511, "preset above the rail by hand");
    enable = 1'b1;

    // LOADED GAINS
    preset      = 21'(256 * 4096);
    preset_load = 1'b1;
    gain_load   = 1'b1;
    kp_in       = 8'd25;
    ki_in       = 8'd13;
    step(0, "gain load");
    preset_load = 1'b0;
    gain_load   = 1'b0;
    checks++;
    if (kp !== 8'd25 || ki !== 8'd13) begin
      failures++;
      $display("FAIL gain load kp=%0d ki=%0d", kp, ki);
    end
    for (int k = 0; k < 100; k++) begin
      step(random_word(), "loaded gains");
    end

    $display("loop_filter_tb checks = %0d", checks);
    $display("loop_filter_tb failures = %0d", failures);
    $finish;
  end

endmodule
