`timescale 1ns/1ps
// Counts outputs of pll_ctrl that are unknown in reset and after it, with the analog inputs unknown until they can be valid.
module pll_ctrl_reset_tb;

  logic        clk_ctl = 1'b0;
  logic        clk_div = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n = 1'bx;
  logic        presetn = 1'bx;
  logic [9:0]  tdc_therm = 'x;
  logic        tdc_done = 1'bx;
  logic        up_hold = 1'bx;
  logic        swing_high = 1'bx;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'bx;
  logic [7:0]  paddr = 'x;
  logic [31:0] pwdata = 'x;

  logic [62:0] coarse_th;
  logic [19:0] fine_dec;
  logic [3:0]  tail_code;
  logic        bias_en, dco_en, tdc_en, div_rst, pfd_rst_n, lock, clk_good, irq;
  logic [31:0] prdata;
  logic        pready, pslverr;

  pll_ctrl dut (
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
    .pclk       (pclk),
    .presetn    (presetn),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr),
    .pwdata     (pwdata),
    .prdata     (prdata),
    .pready     (pready),
    .pslverr    (pslverr)
  );

  // Three unrelated clocks. The divided clock runs only while the divider is out of
  // reset, as the analog side gives it.
  always #5 clk_ctl = !clk_ctl;
  always #8.5 pclk = !pclk;
  always #4.9 clk_div = div_rst === 1'b0 ? !clk_div : 1'b0;

  // CHECKS
  logic [143:0] outputs;
  logic [143:0] ever_unknown = '0;
  int           checks = 0;

  assign outputs = {coarse_th, fine_dec, tail_code, bias_en, dco_en, tdc_en, div_rst, pfd_rst_n,
                    lock, clk_good, irq, prdata, pready, pslverr};

  task automatic check_outputs();
    checks++;
    for (int k = 0; k < 144; k++) begin
      if ($isunknown(outputs[k])) ever_unknown[k] = 1'b1;
    end
  endtask

  always @(negedge clk_ctl) check_outputs();
  always @(negedge pclk) check_outputs();

  // ANALOG INPUTS
  // The TDC stays unknown until the PFD leaves reset, and the swing detector until the
  // wait for the bias and the DCO has ended. Then both follow a fixed sequence.
  int step = 0;

  always @(negedge clk_ctl) begin
    step = step + 1;
    if (pfd_rst_n === 1'b1) begin
      tdc_therm <= 10'((1 << ((step * 7) % 11)) - 1);
      tdc_done  <= (step % 17) != 0;
      up_hold   <= (step % 3) == 0;
    end
    if (int'(dut.state) >= 2) swing_high <= (step % 9) < 4;
  end

  // BUS
  task automatic apb_read(input logic [7:0] address);
    @(posedge pclk);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'bx;
    paddr   = 'x;
  endtask

  int unknown_bits;

  initial begin
    #2;
    rst_n   = 1'b0;
    presetn = 1'b0;
    #1;
    check_outputs();
    repeat (5) @(posedge clk_ctl);
    #3 rst_n = 1'b1;
    presetn = 1'b1;

    // A cold start through the band search and on, with reads of every register.
    for (int k = 0; k < 45; k++) begin
      repeat (60) @(posedge clk_ctl);
      apb_read(8'(4 * (k % 13)));
    end

    unknown_bits = 0;
    for (int k = 0; k < 144; k++) unknown_bits += ever_unknown[k];
    $display("pll_ctrl_reset_tb checks = %0d", checks);
    $display("reset_unknown = %0d", unknown_bits);
    $display("pll_ctrl_reset_tb failures = %0d", unknown_bits);
    $finish;
  end

endmodule
