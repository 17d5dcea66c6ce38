`timescale 1ns/1ps
// Checks the register block: bus cycles, errors, events and interrupt, and both crossings with clk_ctl.
module pll_regs_tb;

  logic        pclk = 1'b0;
  logic        clk_ctl = 1'b0;
  logic        presetn = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr, irq;

  logic        pin, skip_wait, amp_bypass, band_bypass, ratio_bypass, gain_bypass, track_off;
  logic [1:0]  acq_mode;
  logic [5:0]  coarse_preset, sat_weight, sat_weight_acq;
  logic [20:0] integrator_preset;
  logic [12:0] ratio_preset;
  logic [7:0]  kp_preset, ki_preset, lock_window;
  logic [3:0]  tail_force;
  logic        restart, peak_clear;

  logic        lock = 1'b0, clk_good = 1'b0, ref_timeout = 1'b0;
  logic [3:0]  state = 4'd9;
  logic [5:0]  coarse = 6'd17;
  logic [8:0]  fine = 9'd301;
  logic [4:0]  word = 5'b11101;
  logic [12:0] ratio = 13'd1190;
  logic [7:0]  kp = 8'd44, ki = 8'd44;
  logic [3:0]  tail = 4'd6;
  logic [11:0] window_count = 12'd1025;
  logic [4:0]  peak = 5'd9;
  logic        fail = 1'b0, freq_flag = 1'b0, headroom = 1'b0, ratio_reject = 1'b0;
  logic        gain_reject = 1'b0, tail_limit = 1'b0, band_limit = 1'b0;

  int failures = 0;
  int checks = 0;

  pll_regs dut (.*);

  always #8.5 pclk = !pclk;
  bit ctl_running = 1'b1;
  always #5 if (ctl_running) clk_ctl = !clk_ctl;

  task automatic expect_value(input string label, input longint actual, input longint expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: 0x%0h, expected 0x%0h", label, actual, expected);
    end
  endtask

  task automatic access(input bit write, input logic [7:0] address, input logic [31:0] data,
                        output logic [31:0] read_data, output bit error);
    @(posedge pclk);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    #0.5;
    expect_value("pready in the access phase", pready, 1);
    read_data = prdata;
    error     = pslverr;
    @(posedge pclk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    #0.5;
    expect_value("pready low after the access", pready, 0);
  endtask

  logic [31:0] value;
  bit          error;
  int          restarts;

  always @(posedge clk_ctl) if (restart) restarts++;

  initial begin
    #30;
    presetn = 1'b1;
    rst_n   = 1'b1;

    // SETTINGS REACH CLK_CTL
    access(1, 8'h10, 32'd45, value, error);
    access(1, 8'h14, 32'h0f_1234, value, error);
    access(1, 8'h1c, 32'd1234, value, error);
    access(1, 8'h20, 32'h3344, value, error);
    access(1, 8'h24, 32'h2a15, value, error);
    access(1, 8'h28, 32'd8, value, error);
    access(1, 8'h2c, 32'd13, value, error);
    access(1, 8'h00, 32'h2fe, value, error);
    repeat (6) @(posedge clk_ctl);
    expect_value("coarse preset", coarse_preset, 45);
    expect_value("integrator preset", integrator_preset, 21'h0f_1234);
    expect_value("ratio preset", ratio_preset, 1234);
    expect_value("kp preset", kp_preset, 8'h44);
    expect_value("ki preset", ki_preset, 8'h33);
    expect_value("weights", {sat_weight_acq, sat_weight}, {6'h2a, 6'h15});
    expect_value("lock window", lock_window, 8);
    expect_value("tail force", tail_force, 13);
    expect_value("control bits", {acq_mode, track_off, gain_bypass, ratio_bypass, band_bypass, amp_bypass,
                                  skip_wait, pin}, 9'h17f);
    expect_value("no restart without bit 0", restarts, 0);

    // RESTART AND PEAK CLEAR ARE ONE CYCLE EACH
    access(1, 8'h00, 32'h2ff, value, error);
    repeat (6) @(posedge clk_ctl);
    expect_value("one restart per write", restarts, 1);
    access(1, 8'h00, 32'h2fe, value, error);

    // STATUS SNAPSHOT
    repeat (10) @(posedge pclk);
    access(0, 8'h10, 0, value, error);
    expect_value("active coarse", value[21:16], 17);
    access(0, 8'h18, 0, value, error);
    expect_value("fine and word", {value[20:16], value[8:0]}, {5'b11101, 9'd301});
    access(0, 8'h1c, 0, value, error);
    expect_value("active ratio", value[28:16], 1190);
    access(0, 8'h30, 0, value, error);
    expect_value("monitor", {value[20:16], value[11:0]}, {5'd9, 12'd1025});
    access(0, 8'h04, 0, value, error);
    expect_value("state", value[11:8], 9);

    // EVENTS AND INTERRUPT
    // Lock falling and the timeout rising are seen through the level synchronisers.
    lock = 1'b1;
    repeat (6) @(posedge pclk);
    lock = 1'b0;
    repeat (6) @(posedge pclk);
    #1;
    expect_value("irq on a loss of lock", irq, 1);
    access(0, 8'h08, 0, value, error);
    expect_value("lock loss event", value[8:0], 9'h001);
    access(1, 8'h08, 32'h001, value, error);
    #1;
    access(0, 8'h08, 0, value, error);
    expect_value("event cleared by writing one", value[8:0], 9'h000);
    expect_value("irq cleared with it", irq, 0);

    // A masked event sets its bit and no interrupt; the status flags arrive through the snapshot.
    access(1, 8'h0c, 32'h000, value, error);
    fail = 1'b1;
    tail_limit = 1'b1;
    repeat (20) @(posedge pclk);
    access(0, 8'h08, 0, value, error);
    expect_value("fail and tail events", value[8:0], 9'h088);
    expect_value("masked events raise no interrupt", irq, 0);
    access(1, 8'h0c, 32'h008, value, error);
    repeat (2) @(posedge pclk);
    #1;
    expect_value("unmasked fail raises the interrupt", irq, 1);

    // WITH THE REFERENCE STOPPED
    // The timeout and the status still read on pclk alone.
    ctl_running = 1'b0;
    ref_timeout = 1'b1;
    repeat (6) @(posedge pclk);
    access(0, 8'h04, 0, value, error);
    expect_value("timeout readable with clk_ctl stopped", value[2], 1);
    access(0, 8'h08, 0, value, error);
    expect_value("reference loss event with clk_ctl stopped", value[1], 1);

    // ERRORS
    access(1, 8'h04, 32'h1, value, error);
    expect_value("STATUS is read-only", error, 1);
    access(1, 8'h18, 32'h1, value, error);
    expect_value("FINE is read-only", error, 1);
    access(0, 8'h34, 0, value, error);
    expect_value("unmapped address", error, 1);
    access(0, 8'h11, 0, value, error);
    expect_value("unaligned address", error, 1);
    access(0, 8'h28, 0, value, error);
    expect_value("a good read has no error", error, 0);

    $display("pll_regs_tb checks = %0d", checks);
    $display("pll_regs_tb failures = %0d", failures);
    $finish;
  end

endmodule
