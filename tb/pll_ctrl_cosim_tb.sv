`timescale 1ns/1ps
// Checks the d_cosim bit map of pll_ctrl_cosim against pll_ctrl, and its preset start and scheduled write.
module pll_ctrl_cosim_tb;

  localparam int Coarse      = 20;
  localparam int FineFirst   = 123;
  localparam int FineSecond  = 321;
  localparam int WriteCycle  = 6;
  localparam int Tail        = 5;
  localparam int LockWindow  = 8;

  logic       clk_ctl = 1'b0;
  logic       clk_div = 1'b0;
  logic       rst_n = 1'bx;
  logic [9:0] tdc_therm = '0;
  logic       tdc_done = 1'b0;
  logic       up_hold = 1'b0;
  logic       swing_high = 1'b0;

  int failures = 0;
  int checks = 0;

  always #5 clk_ctl = !clk_ctl;
  always #5.13 clk_div = !clk_div;

  // WRAPPER, DRIVEN BY POSITION
  // Position p of the d_cosim input list is in_vec[15 - p].
  logic [15:0] in_vec;
  logic [31:0] coarse_low;
  logic [30:0] coarse_high;
  logic [19:0] fine_vec;
  logic [29:0] status_vec;

  always_comb begin
    in_vec[15 - 0] = clk_ctl;
    in_vec[15 - 1] = clk_div;
    in_vec[15 - 2] = rst_n;
    for (int k = 0; k < 10; k++) in_vec[15 - (3 + k)] = tdc_therm[k];
    in_vec[15 - 13] = tdc_done;
    in_vec[15 - 14] = up_hold;
    in_vec[15 - 15] = swing_high;
  end

  // A preset start: every search and calibration skipped, the fine code pinned, and one
  // write that moves the pinned code.
  pll_ctrl_cosim #(
    .SkipWait    (1),
    .AmpBypass   (1),
    .BandBypass  (1),
    .RatioBypass (1),
    .GainBypass  (1),
    .Pin         (1),
    .Coarse      (Coarse),
    .Integrator  (FineFirst * 4096),
    .LockWindow  (LockWindow),
    .Tail        (Tail),
    .WriteCycle  (WriteCycle),
    .WriteAddr   (8'h14),
    .WriteData   (FineSecond * 4096)
  ) dut (
    .in_vec      (in_vec),
    .coarse_low  (coarse_low),
    .coarse_high (coarse_high),
    .fine_vec    (fine_vec),
    .status_vec  (status_vec)
  );

  // Position p of the d_cosim output list is the MSB-first bit p of all four vectors.
  localparam int Outputs = 113;

  logic [Outputs-1:0] joined;
  logic               position [Outputs];

  assign joined = {coarse_low, coarse_high, fine_vec, status_vec};

  always_comb begin
    for (int p = 0; p < Outputs; p++) position[p] = joined[Outputs - 1 - p];
  end

  // REFERENCE
  // The reference takes the wrapper's own bus cycle, so the two stay equal.
  logic [62:0] coarse_th;
  logic [19:0] fine_dec;
  logic [3:0]  tail_code;
  logic        bias_en, dco_en, tdc_en, div_rst, pfd_rst_n, lock, clk_good, irq;
  logic [31:0] prdata;
  logic        pready, pslverr;

  pll_ctrl #(
    .CtrlReset       (10'h07e),
    .CoarseReset     (6'(Coarse)),
    .IntegratorReset (21'(FineFirst * 4096)),
    .LockWindowReset (8'(LockWindow)),
    .TailReset       (4'(Tail))
  ) reference (
    .clk_ctl    (clk_ctl),
    .clk_div    (clk_div),
    .rst_n      (rst_n),
    .tdc_therm  (tdc_therm),
    .tdc_done   (tdc_done),
    .tdc_up     (up_hold),
    .swing_high (swing_high),
    .coarse_th  (coarse_th),
    .fine_dec   (fine_dec),
    .tail_code  (tail_code),
    .bias_en    (bias_en),
    .dco_en     (dco_en),
    .tdc_en     (tdc_en),
    .div_rst    (div_rst),
    .pfd_rst_n  (pfd_rst_n),
    .lock       (lock),
    .clk_good   (clk_good),
    .irq        (irq),
    .pclk       (clk_ctl),
    .presetn    (rst_n),
    .psel       (dut.psel_q),
    .penable    (dut.penable_q),
    .pwrite     (1'b1),
    .paddr      (8'h14),
    .pwdata     (32'(FineSecond * 4096)),
    .prdata     (prdata),
    .pready     (pready),
    .pslverr    (pslverr)
  );

  // CHECKS
  task automatic expect_bit(input int p, input logic expected, input string name);
    checks++;
    if (position[p] !== expected) begin
      failures++;
      $display("FAIL out %0d (%s) is %b, expected %b", p, name, position[p], expected);
    end
  endtask

  task automatic expect_value(input string label, input int actual, input int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", label, actual, expected);
    end
  endtask

  task automatic check_map();
    for (int k = 0; k < 63; k++) expect_bit(k, coarse_th[k], $sformatf("c%0d", k));
    for (int k = 0; k < 20; k++) expect_bit(63 + k, fine_dec[k], $sformatf("fine_dec[%0d]", k));
    expect_bit(83, bias_en, "bias_en");
    expect_bit(84, dco_en, "dco_en");
    expect_bit(85, tdc_en, "tdc_en");
    expect_bit(86, div_rst, "div_rst");
    expect_bit(87, pfd_rst_n, "pfd_rst_n");
    expect_bit(88, lock, "lock");
    expect_bit(89, clk_good, "clk_good");
    expect_bit(90, irq, "irq");
    for (int k = 0; k < 4; k++) expect_bit(91 + k, tail_code[k], $sformatf("a%0d", k));
    for (int k = 0; k < 9; k++) expect_bit(95 + k, reference.fine[k], $sformatf("fine[%0d]", k));
    for (int k = 0; k < 5; k++) expect_bit(104 + k, reference.word_q[k], $sformatf("word[%0d]", k));
    for (int k = 0; k < 4; k++) expect_bit(109 + k, reference.state[k], $sformatf("state[%0d]", k));
  endtask

  function automatic int fine_at_positions();
    int code = 0;
    for (int k = 0; k < 5; k++) code += position[63 + k] << k;
    for (int k = 0; k < 15; k++) code += 32 * position[68 + k];
    return code;
  endfunction

  function automatic int coarse_at_positions();
    int code = 0;
    for (int k = 0; k < 63; k++) code += position[k];
    return code;
  endfunction

  // STIMULUS
  // The TDC word is set after the falling edge, as the analog side sets it after the
  // reference edge. The values are a fixed sequence that visits every count.
  int step = 0;

  always @(negedge clk_ctl) begin
    step = step + 1;
    tdc_therm  <= 10'((1 << ((step * 7) % 11)) - 1);
    tdc_done   <= (step % 13) != 0;
    up_hold    <= (step % 3) == 0;
    swing_high <= (step % 5) < 2;
  end

  // The written preset reaches the pinned fine code six edges after the write starts:
  // two for the bus cycle, three for the crossing and copy, one for the filter.
  localparam int FineMoves = WriteCycle + 6;

  int edge_count = 0;

  initial begin
    rst_n = 1'b0;
    #1;
    check_map();
    expect_value("coarse code in reset", coarse_at_positions(), Coarse);
    expect_value("fine code in reset", fine_at_positions(), FineFirst);
    expect_bit(86, 1'b1, "div_rst in reset");
    expect_bit(87, 1'b0, "pfd_rst_n in reset");
    #20 rst_n = 1'b1;

    for (int k = 0; k < 40; k++) begin
      @(posedge clk_ctl);
      edge_count++;
      #1;
      check_map();
      if (edge_count == 1) begin
        expect_bit(83, 1'b1, "bias_en on the first edge");
        expect_bit(86, 1'b0, "div_rst released on the first edge");
        expect_bit(87, 1'b1, "pfd_rst_n released on the first edge");
      end
      if (edge_count < FineMoves) expect_value($sformatf("fine code at edge %0d", edge_count),
                                               fine_at_positions(), FineFirst);
      if (edge_count >= FineMoves) expect_value($sformatf("fine code at edge %0d", edge_count),
                                                fine_at_positions(), FineSecond);
      expect_value("coarse code", coarse_at_positions(), Coarse);
      expect_value("tail code", position[91] + 2 * position[92] + 4 * position[93] + 8 * position[94],
                   Tail);
    end

    $display("pll_ctrl_cosim_tb checks = %0d", checks);
    $display("pll_ctrl_cosim_tb failures = %0d", failures);
    $finish;
  end

endmodule
