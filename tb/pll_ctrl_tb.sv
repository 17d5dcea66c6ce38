`timescale 1ns/1ps
// Checks pll_ctrl for unknown outputs after reset and walks it through start-up, lock and loss.
module pll_ctrl_tb;

  logic        clk_ctl = 1'b0;
  logic        rst_n;
  logic [9:0]  tdc_therm = 'x;
  logic        tdc_lead = 1'bx;
  logic        tdc_done = 1'bx;
  logic [5:0]  cfg_coarse = 6'd35;
  logic [20:0] cfg_integrator = 21'(240 * 4096);
  logic [7:0]  cfg_lock_window = 8'd4;
  logic        cfg_loop_en = 1'b1;
  logic [3:0]  cfg_start_cycles = 4'd3;

  logic [62:0] coarse_th;
  logic [19:0] fine_dec;
  logic        bias_en, dco_en, tdc_en, div_rst, pfd_rst_n, lock;
  logic [8:0]  fine;
  logic [5:0]  word;

  int failures = 0;
  int checks = 0;

  pll_ctrl dut (
    .clk_ctl          (clk_ctl),
    .rst_n            (rst_n),
    .tdc_therm        (tdc_therm),
    .tdc_lead         (tdc_lead),
    .tdc_done         (tdc_done),
    .coarse_th        (coarse_th),
    .fine_dec         (fine_dec),
    .bias_en          (bias_en),
    .dco_en           (dco_en),
    .tdc_en           (tdc_en),
    .div_rst          (div_rst),
    .pfd_rst_n        (pfd_rst_n),
    .lock             (lock),
    .fine             (fine),
    .word             (word),
    .cfg_coarse       (cfg_coarse),
    .cfg_integrator   (cfg_integrator),
    .cfg_lock_window  (cfg_lock_window),
    .cfg_loop_en      (cfg_loop_en),
    .cfg_start_cycles (cfg_start_cycles)
  );

  always #5 clk_ctl = ~clk_ctl;

  // CHECKS
  logic [120:0] outputs;

  assign outputs = {coarse_th, fine_dec, bias_en, dco_en, tdc_en, div_rst, pfd_rst_n,
                    lock, fine, word};

  task automatic expect_known(input string label);
    checks++;
    if ($isunknown(outputs)) begin
      failures++;
      $display("FAIL %s unknown output %b", label, outputs);
    end
  endtask

  task automatic expect_value(input string label, input logic [63:0] actual,
                              input logic [63:0] expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      $display("FAIL %s %0d expected %0d", label, actual, expected);
    end
  endtask

  function automatic logic [63:0] word_code(input int value);
    logic [5:0] code;
    code = 6'(value);
    return {58'd0, code};
  endfunction

  function automatic logic [19:0] fine_bank(input int code);
    logic [14:0] therm;
    for (int k = 0; k < 15; k++) therm[k] = (code / 32) > k;
    return {therm, 5'(code % 32)};
  endfunction

  // The TDC word is set after the falling edge, as the analog side sets it after
  // the reference edge.
  task automatic tdc(input int count, input bit lead_bit, input bit done_bit);
    @(negedge clk_ctl);
    tdc_therm = 10'((1 << count) - 1);
    tdc_lead  = lead_bit;
    tdc_done  = done_bit;
    @(posedge clk_ctl);
    #1;
    expect_known("running");
  endtask

  task automatic reset_dut();
    @(negedge clk_ctl);
    rst_n     = 1'b0;
    tdc_therm = 'x;
    tdc_lead  = 1'bx;
    tdc_done  = 1'bx;
    #1;
    expect_known("in reset");
    expect_value("bias_en in reset", 64'(bias_en), 64'd0);
    expect_value("div_rst in reset", 64'(div_rst), 64'd1);
    expect_value("pfd_rst_n in reset", 64'(pfd_rst_n), 64'd0);
    expect_value("lock in reset", 64'(lock), 64'd0);
    repeat (2) @(posedge clk_ctl);
    #1;
    expect_known("clocked in reset");
    #1 rst_n = 1'b1;
  endtask

  initial begin
    // RESET WITH UNKNOWN TDC INPUTS
    rst_n = 1'b0;
    #1;
    expect_known("reset at time zero");
    reset_dut();

    // START-UP
    @(posedge clk_ctl);
    #1;
    expect_known("first edge");
    expect_value("enables at the first edge", 64'({bias_en, dco_en, tdc_en}), 64'd7);
    expect_value("div_rst held", 64'(div_rst), 64'd1);
    expect_value("pfd_rst_n held", 64'(pfd_rst_n), 64'd0);
    expect_value("coarse preset", 64'(coarse_th), (64'd1 << 35) - 64'd1);
    expect_value("fine preset", 64'(fine), 64'd240);
    expect_value("fine bank preset", 64'(fine_dec), 64'(fine_bank(240)));

    repeat (2) begin
      @(posedge clk_ctl);
      #1;
      expect_value("div_rst before release", 64'(div_rst), 64'd1);
    end
    tdc_therm = 10'd0;
    tdc_lead  = 1'b0;
    tdc_done  = 1'b0;
    @(posedge clk_ctl);
    #1;
    expect_value("div_rst released", 64'(div_rst), 64'd0);
    expect_value("pfd_rst_n released", 64'(pfd_rst_n), 64'd1);
    expect_value("fine before the first word", 64'(fine), 64'd240);

    // FIRST WORDS
    // 240 + 5 * 40/4096 + 5 * 40/64 rounds to 243.
    tdc(2, 1'b1, 1'b1);
    expect_value("word +5", 64'(word), word_code(5));
    expect_value("fine after +5", 64'(fine), 64'd243);
    expect_value("fine bank after +5", 64'(fine_dec), 64'(fine_bank(243)));
    tdc(0, 1'b1, 1'b1);
    tdc(0, 1'b0, 1'b1);
    expect_value("word -1", 64'(word), word_code(-1));
    expect_value("lock after three words", 64'(lock), 64'd0);
    tdc(0, 1'b1, 1'b1);
    expect_value("lock after four words", 64'(lock), 64'd1);

    // LOSS ON SATURATED WORDS
    repeat (3) tdc(0, 1'b0, 1'b0);
    expect_value("lock after three saturated words", 64'(lock), 64'd1);
    expect_value("word -21", 64'(word), word_code(-21));
    tdc(0, 1'b0, 1'b0);
    expect_value("lock after four saturated words", 64'(lock), 64'd0);

    // LOSS ON WIDE WORDS
    repeat (4) tdc(1, 1'b1, 1'b1);
    expect_value("relock", 64'(lock), 64'd1);
    repeat (8) begin
      tdc(7, 1'b1, 1'b1);
      tdc(0, 1'b0, 1'b1);
    end
    repeat (7) begin
      tdc(7, 1'b0, 1'b1);
      tdc(0, 1'b1, 1'b1);
    end
    expect_value("lock after 15 wide words", 64'(lock), 64'd1);
    tdc(7, 1'b0, 1'b1);
    expect_value("lock after 16 wide words", 64'(lock), 64'd0);

    // OPEN LOOP AND IMMEDIATE RELEASE
    cfg_loop_en      = 1'b0;
    cfg_start_cycles = 4'd0;
    cfg_integrator   = 21'(100 * 4096 + 2048);
    reset_dut();
    @(posedge clk_ctl);
    #1;
    expect_value("release with the enables", 64'({bias_en, div_rst, pfd_rst_n}), 64'd5);
    expect_value("open-loop preset rounds half up", 64'(fine), 64'd101);
    repeat (5) tdc(10, 1'b1, 1'b1);
    expect_value("open loop ignores words", 64'(fine), 64'd101);
    cfg_integrator = 21'(380 * 4096);
    tdc(10, 1'b1, 1'b1);
    expect_value("open loop follows the preset", 64'(fine), 64'd380);
    expect_value("fine bank follows the preset", 64'(fine_dec), 64'(fine_bank(380)));

    $display("pll_ctrl_tb checks = %0d", checks);
    $display("pll_ctrl_tb failures = %0d", failures);
    $finish;
  end

endmodule
