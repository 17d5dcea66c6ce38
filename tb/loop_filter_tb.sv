`timescale 1ns/1ps
// Runs the loop filter through hand-worked steps and a long random sequence against a direct model of its law.
module loop_filter_tb;

  localparam int Scale = 4096;
  localparam int Max   = 511 * 4096;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               update = 1'b0;
  logic               acquire = 1'b0;
  logic [10:0]        position = 11'd1 << 5;
  logic               done = 1'b1;
  logic               up_hold = 1'b0;
  logic [5:0]         sat_weight = 6'd21;
  logic [5:0]         sat_weight_acq = 6'd42;
  logic               preset_load = 1'b0;
  logic               preset_mid = 1'b0;
  logic [20:0]        preset = 21'h100000;
  logic               gain_load = 1'b0;
  logic [7:0]         kp_in = 8'd40;
  logic [7:0]         ki_in = 8'd40;
  logic               offset_load = 1'b0;
  logic signed [13:0] offset = '0;
  logic               open_loop = 1'b0;
  logic signed [4:0]  open_offset = '0;
  logic [8:0]         fine, fine_next;
  logic [20:0]        integrator;
  logic [7:0]         kp, ki;

  int failures = 0;
  int checks = 0;

  loop_filter dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .update         (update),
    .acquire        (acquire),
    .position       (position),
    .done           (done),
    .up_hold        (up_hold),
    .sat_weight     (sat_weight),
    .sat_weight_acq (sat_weight_acq),
    .preset_load    (preset_load),
    .preset_mid     (preset_mid),
    .preset         (preset),
    .gain_load      (gain_load),
    .kp_in          (kp_in),
    .ki_in          (ki_in),
    .offset_load    (offset_load),
    .offset         (offset),
    .open_loop      (open_loop),
    .open_offset    (open_offset),
    .fine           (fine),
    .fine_next      (fine_next),
    .integrator     (integrator),
    .kp             (kp),
    .ki             (ki)
  );

  always #5 clk = !clk;

  task automatic expect_value(input string label, input longint actual, input longint expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", label, actual, expected);
    end
  endtask

  // MODEL
  // The law written directly: the gain terms follow the gains and the mode one cycle late.
  longint model_kp = 40, model_ki = 40;
  longint term_i = 40, term_c = 40 + 64 * 40, term_si = 40 * 21, term_sc = 40 * 21 + 64 * 40 * 21;
  longint model_integral = 256 * Scale;
  longint model_fine = 256;

  function automatic longint clamp(input longint value);
    if (value < 0) return 0;
    if (value > Max) return Max;
    return value;
  endfunction

  function automatic longint rounded(input longint value);
    longint code;
    code = (value + 2048) >>> 12;
    if (value + 2048 < 0) return 0;
    if (code > 511) return 511;
    return code;
  endfunction

  function automatic int count_of(input logic [10:0] hot);
    for (int k = 0; k < 11; k++) if (hot[k]) return k;
    return -1;
  endfunction

  always @(posedge clk) begin
    longint increment_i, increment_c, shift, sign;
    int     m;
    if (rst_n) begin
      m = count_of(position);
      if (done && m >= 1 && m <= 9) begin
        increment_i = term_i * (2 * m - 9);
        increment_c = term_c * (2 * m - 9);
      end else begin
        sign        = done ? (m == 10 ? 1 : -1) : (up_hold ? 1 : -1);
        increment_i = sign * term_si;
        increment_c = sign * term_sc;
      end
      shift = offset_load ? longint'(offset) * 256 : 0;

      if (preset_load) begin
        model_integral = preset_mid ? 256 * Scale : clamp(preset);
        model_fine     = rounded(model_integral);
      end else if (open_loop) begin
        model_fine = rounded(model_integral + longint'(open_offset) * Scale);
      end else if (update) begin
        model_fine     = rounded(model_integral + shift + increment_c);
        model_integral = clamp(model_integral + shift + increment_i);
      end else if (offset_load) begin
        model_fine     = rounded(model_integral + shift);
        model_integral = clamp(model_integral + shift);
      end

      term_i  = acquire ? 8 * model_ki : model_ki;
      term_c  = acquire ? 8 * model_ki + 256 * model_kp : model_ki + 64 * model_kp;
      term_si = acquire ? 8 * model_ki * sat_weight_acq : model_ki * sat_weight;
      term_sc = term_si + (acquire ? 256 : 64) * model_kp * sat_weight;
      if (gain_load) begin
        model_kp = kp_in;
        model_ki = ki_in;
      end
    end
  end

  task automatic compare(input string label);
    expect_value({label, ": integrator"}, integrator, model_integral);
    expect_value({label, ": fine"}, fine, model_fine);
  endtask

  // STIMULUS HELPERS
  task automatic set_word(input int m, input bit done_bit, input bit up_bit);
    position = 11'd1 << m;
    done     = done_bit;
    up_hold  = up_bit;
  endtask

  task automatic cycle();
    @(posedge clk);
    #1;
  endtask

  int seed = 5;

  function automatic int next_random(input int value);
    return int'((longint'(value) * 1103515245 + 12345) % 2147483648);
  endfunction

  initial begin
    #12 rst_n = 1'b1;
    #1;
    expect_value("fine from reset", fine, 256);
    expect_value("integrator from reset", integrator, 256 * Scale);
    expect_value("reset kp", kp, 40);
    expect_value("reset ki", ki, 40);

    // HAND-WORKED STEPS
    // Word +1, reset gains: I = 256 + 40/4096, fine = round(256.0098 + 0.625) = 257.
    @(negedge clk);
    set_word(5, 1'b1, 1'b0);
    update = 1'b1;
    cycle();
    update = 1'b0;
    expect_value("integrator after +1", integrator, 256 * Scale + 40);
    expect_value("fine after +1", fine, 257);

    // Word +11 (m = 10), weight 21: I = 256.0098 + 840/4096, fine = round(I + 13.125) = 269.
    @(negedge clk);
    set_word(10, 1'b1, 1'b0);
    update = 1'b1;
    cycle();
    update = 1'b0;
    expect_value("integrator after +21", integrator, 256 * Scale + 40 + 840);
    expect_value("fine after +21", fine, 269);

    // Acquisition takes one cycle to reach the terms. Done low with up_hold low is then -42 to
    // the integrator at 8 Ki and -21 to the proportional path at 4 Kp:
    // I = 256.2148 - 13440/4096 = 252.9336, fine = round(I - 52.5) = 200.
    @(negedge clk);
    acquire = 1'b1;
    cycle();
    @(negedge clk);
    set_word(0, 1'b0, 1'b0);
    update = 1'b1;
    cycle();
    update  = 1'b0;
    acquire = 1'b0;
    expect_value("integrator after acquisition -42", integrator, 256 * Scale + 880 - 13440);
    expect_value("fine after acquisition -21", fine, 200);

    // Offset of -74.5 LSB with no word: I = 252.9336 - 74.5, fine = round(I) = 178.
    @(negedge clk);
    offset      = -14'sd1192;
    offset_load = 1'b1;
    cycle();
    offset_load = 1'b0;
    expect_value("integrator after the offset", integrator, 256 * Scale + 880 - 13440 - 1192 * 256);
    expect_value("fine after the offset", fine, 178);

    // Open loop: fine = round(I) + 8, the integrator held.
    @(negedge clk);
    open_offset = 5'sd8;
    open_loop   = 1'b1;
    update      = 1'b1;
    cycle();
    open_loop = 1'b0;
    update    = 1'b0;
    expect_value("fine in open loop", fine, 186);
    expect_value("integrator held in open loop", integrator, 256 * Scale + 880 - 13440 - 1192 * 256);

    // RAILS
    @(negedge clk);
    preset      = 21'(510 * Scale);
    preset_load = 1'b1;
    cycle();
    preset_load = 1'b0;
    @(negedge clk);
    set_word(10, 1'b1, 1'b0);
    update = 1'b1;
    repeat (40) cycle();
    expect_value("integrator at the upper rail", integrator, Max);
    expect_value("fine at the upper rail", fine, 511);
    @(negedge clk);
    preset      = 21'(2 * Scale);
    preset_load = 1'b1;
    cycle();
    preset_load = 1'b0;
    @(negedge clk);
    set_word(0, 1'b1, 1'b0);
    repeat (40) cycle();
    expect_value("integrator at the lower rail", integrator, 0);
    expect_value("fine at the lower rail", fine, 0);
    update = 1'b0;

    // RANDOM SEQUENCE
    // Words, modes, gains, offsets and presets in a fixed pseudo-random order.
    @(negedge clk);
    preset      = 21'(256 * Scale);
    preset_load = 1'b1;
    cycle();
    preset_load = 1'b0;
    for (int k = 0; k < 3000; k++) begin
      @(negedge clk);
      seed = next_random(seed);
      set_word(seed % 11, (seed >> 8) % 13 != 0, (seed >> 12) % 2);
      seed = next_random(seed);
      update      = (seed % 10) != 0;
      acquire     = ((seed >> 6) % 50) < (k < 1500 ? 25 : 3);
      offset_load = ((seed >> 10) % 97) == 0;
      offset      = 14'sd1192 * (((seed >> 16) % 2) ? 1 : -1);
      open_loop   = ((seed >> 18) % 61) == 0;
      open_offset = ((seed >> 20) % 2) ? 5'sd8 : -5'sd8;
      seed = next_random(seed);
      preset_load = (seed % 211) == 0;
      preset_mid  = ((seed >> 2) % 3) == 0;
      preset      = 21'((seed >> 4) % (520 * Scale));
      gain_load   = ((seed >> 8) % 127) == 0;
      kp_in       = 8'(10 + (seed >> 12) % 200);
      ki_in       = kp_in;
      sat_weight     = 6'(18 + (seed >> 20) % 8);
      sat_weight_acq = 6'(2 * sat_weight);
      cycle();
      compare($sformatf("random step %0d", k));
    end

    $display("loop_filter_tb checks = %0d", checks);
    $display("loop_filter_tb failures = %0d", failures);
    $finish;
  end

endmodule
