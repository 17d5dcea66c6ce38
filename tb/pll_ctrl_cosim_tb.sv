`timescale 1ns/1ps
// Checks the d_cosim bit map of pll_ctrl_cosim and its switch to the second fine preset.
module pll_ctrl_cosim_tb;

  localparam int SecondCycle = 6;

  logic        clk_ctl = 1'b0;
  logic        rst_n;
  logic [9:0]  tdc_therm = '0;
  logic        tdc_lead = 1'b0;
  logic        tdc_done = 1'b0;

  int failures = 0;
  int checks = 0;

  always #5 clk_ctl = ~clk_ctl;

  // WRAPPER, DRIVEN BY POSITION
  // Position p of the d_cosim input list is in_vec[13 - p].
  logic [13:0] in_vec;
  logic [31:0] coarse_low;
  logic [30:0] coarse_high;
  logic [19:0] fine_vec;
  logic [20:0] status_vec;

  always_comb begin
    in_vec[13 - 0] = clk_ctl;
    in_vec[13 - 1] = rst_n;
    for (int k = 0; k < 10; k++) in_vec[13 - (2 + k)] = tdc_therm[k];
    in_vec[13 - 12] = tdc_lead;
    in_vec[13 - 13] = tdc_done;
  end

  pll_ctrl_cosim #(
    .Coarse           (20),
    .Integrator       (123 * 4096),
    .IntegratorSecond (321 * 4096),
    .SecondCycle      (SecondCycle),
    .LockWindow       (3),
    .LoopEn           (0),
    .StartCycles      (1)
  ) dut (
    .in_vec      (in_vec),
    .coarse_low  (coarse_low),
    .coarse_high (coarse_high),
    .fine_vec    (fine_vec),
    .status_vec  (status_vec)
  );

  // Position p of the d_cosim output list is the MSB-first bit p of all four vectors.
  logic [103:0] joined;
  logic         position [104];

  assign joined = {coarse_low, coarse_high, fine_vec, status_vec};

  always_comb begin
    for (int p = 0; p < 104; p++) position[p] = joined[103 - p];
  end

  // REFERENCE
  logic [62:0] coarse_th;
  logic [19:0] fine_dec;
  logic        bias_en, dco_en, tdc_en, div_rst, pfd_rst_n, lock;
  logic [8:0]  fine;
  logic [5:0]  word;
  int          edge_count = 0;

  always @(posedge clk_ctl) if (rst_n) edge_count <= edge_count + 1;

  pll_ctrl reference (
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
    .cfg_coarse       (6'd20),
    .cfg_integrator   (edge_count >= SecondCycle - 1 ? 21'(321 * 4096) : 21'(123 * 4096)),
    .cfg_lock_window  (8'd3),
    .cfg_loop_en      (1'b0),
    .cfg_start_cycles (4'd1)
  );

  task automatic expect_bit(input string label, input int index, input logic expected);
    checks++;
    if (position[index] !== expected) begin
      failures++;
      $display("FAIL out %0d (%s) is %b, expected %b", index, label, position[index], expected);
    end
  endtask

  task automatic compare_all();
    for (int k = 0; k < 63; k++) expect_bit("c", k, coarse_th[k]);
    for (int k = 0; k < 5; k++) expect_bit("f", 63 + k, fine_dec[k]);
    for (int k = 0; k < 15; k++) expect_bit("t", 68 + k, fine_dec[5 + k]);
    expect_bit("bias_en", 83, bias_en);
    expect_bit("dco_en", 84, dco_en);
    expect_bit("tdc_en", 85, tdc_en);
    expect_bit("div_rst", 86, div_rst);
    expect_bit("pfd_rst_n", 87, pfd_rst_n);
    expect_bit("lock", 88, lock);
    for (int k = 0; k < 9; k++) expect_bit("fine", 89 + k, fine[k]);
    for (int k = 0; k < 6; k++) expect_bit("word", 98 + k, word[k]);
  endtask

  initial begin
    rst_n = 1'b0;
    #16 rst_n = 1'b1;

    // Words that differ bit by bit, so a swapped input line shows in word.
    for (int cycle = 1; cycle <= 12; cycle++) begin
      @(negedge clk_ctl);
      tdc_therm = 10'((1 << (cycle % 11)) - 1) ^ 10'(cycle == 7 ? 10'h004 : 10'h000);
      tdc_lead  = cycle[0];
      tdc_done  = (cycle != 9);
      @(posedge clk_ctl);
      #1;
      compare_all();
      checks++;
      if (cycle < SecondCycle && fine !== 9'd123 || cycle >= SecondCycle && fine !== 9'd321) begin
        failures++;
        $display("FAIL fine %0d at edge %0d", fine, cycle);
      end
    end

    $display("pll_ctrl_cosim_tb checks = %0d", checks);
    $display("pll_ctrl_cosim_tb failures = %0d", failures);
    $finish;
  end

endmodule
