`timescale 1ns/1ps
// Checks the register block: bus cycles, wait states, errors, events and interrupt, and both crossings with clk_ctl.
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
  logic        gain_reject = 1'b0, amp_high_at_zero = 1'b0, amp_never_reached = 1'b0;
  logic        band_limit = 1'b0;

  int failures = 0;
  int checks = 0;

  pll_regs dut (.*);

  real pclk_half = 8.5;
  bit  ctl_running = 1'b1;

  always #(pclk_half) pclk = !pclk;
  always #5 if (ctl_running) clk_ctl = !clk_ctl;

  task automatic expect_value(input string label, input longint actual, input longint expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: 0x%0h, expected 0x%0h", label, actual, expected);
    end
  endtask

  // A write of a setting may wait for the one before it. Every other access has no wait
  // state. The access phase is bounded beyond the block's own limit of 255 bus cycles.
  localparam int AccessLimit = 300;

  int waits;

  task automatic access(input bit write, input logic [7:0] address, input logic [31:0] data,
                        output logic [31:0] read_data, output bit error);
    @(posedge pclk);
    #0.2;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge pclk);
    #0.2;
    penable = 1'b1;
    waits   = 0;
    #0.1;
    while (!pready && waits < AccessLimit) begin
      @(posedge pclk);
      #0.3;
      waits++;
    end
    expect_value("pready in the access phase", pready, 1);
    if (!write || address == 8'h08 || address == 8'h0c) begin
      expect_value($sformatf("no wait state on 0x%02h", address), waits, 0);
    end
    read_data = prdata;
    error     = pslverr;
    @(posedge pclk);
    #0.2;
    psel    = 1'b0;
    penable = 1'b0;
    #0.1;
    expect_value("pready low after the access", pready, 0);
  endtask

  // Writes with no idle cycle between transfers, psel held high.
  localparam int BurstLength = 10;

  logic [7:0]  burst_address [BurstLength];
  logic [31:0] burst_data [BurstLength];
  int          burst_waits;

  task automatic burst(output int errors);
    errors      = 0;
    burst_waits = 0;
    @(posedge pclk);
    for (int n = 0; n < BurstLength; n++) begin
      #0.2;
      psel    = 1'b1;
      penable = 1'b0;
      pwrite  = 1'b1;
      paddr   = burst_address[n];
      pwdata  = burst_data[n];
      @(posedge pclk);
      #0.2;
      penable = 1'b1;
      for (int k = 0; k < AccessLimit; k++) begin
        @(posedge pclk);
        if (pready) begin
          errors += pslverr;
          break;
        end
        burst_waits++;
        if (k == AccessLimit - 1) errors++;
      end
    end
    #0.2;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // COPIES OF THE BUNDLE
  // clk_ctl may only copy a bundle that has been still for one of its cycles.
  realtime bundle_changed = 0;
  int      copies = 0;
  int      torn_copies = 0;
  int      peak_clears = 0;

  always @(dut.config_q) bundle_changed = $realtime;

  always @(posedge clk_ctl) begin
    if (dut.take) begin
      copies++;
      if ($realtime - bundle_changed < 10.0) torn_copies++;
    end
    if (peak_clear) peak_clears++;
  end

  logic [31:0] value;
  bit          error;
  int          restarts;
  int          errors;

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

    // BACK-TO-BACK WRITES
    // A 333 MHz bus writes far faster than the crossing. Every write arrives in order and
    // whole, and each restart and peak clear comes once.
    repeat (8) @(posedge clk_ctl);
    pclk_half     = 1.5;
    burst_address = '{8'h00, 8'h00, 8'h30, 8'h30, 8'h10, 8'h14, 8'h1c, 8'h20, 8'h28, 8'h2c};
    burst_data    = '{32'h2ff, 32'h2ff, 32'h0, 32'h0, 32'd9, 32'h15_5555, 32'd3210, 32'h5566,
                      32'd40, 32'd2};
    restarts    = 0;
    copies      = 0;
    peak_clears = 0;
    burst(errors);
    repeat (8) @(posedge clk_ctl);
    expect_value("burst writes refused", errors, 0);
    expect_value("burst held by wait states", burst_waits > 0, 1);
    expect_value("one copy per write", copies, BurstLength);
    expect_value("copies of a bundle that had just changed", torn_copies, 0);
    expect_value("one restart per restart write", restarts, 2);
    expect_value("one peak clear per write", peak_clears, 2);
    expect_value("burst coarse", coarse_preset, 9);
    expect_value("burst integrator", integrator_preset, 21'h15_5555);
    expect_value("burst ratio", ratio_preset, 3210);
    expect_value("burst gains", {ki_preset, kp_preset}, 16'h5566);
    expect_value("burst lock window", lock_window, 40);
    expect_value("burst tail", tail_force, 2);
    pclk_half = 8.5;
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
    expect_value("lock loss event", value[9:0], 10'h001);
    access(1, 8'h08, 32'h001, value, error);
    #1;
    access(0, 8'h08, 0, value, error);
    expect_value("event cleared by writing one", value[9:0], 10'h000);
    expect_value("irq cleared with it", irq, 0);

    // A masked event sets its bit and no interrupt; the status flags arrive through the snapshot.
    access(1, 8'h0c, 32'h000, value, error);
    fail = 1'b1;
    amp_high_at_zero = 1'b1;
    amp_never_reached = 1'b1;
    band_limit = 1'b1;
    repeat (20) @(posedge pclk);
    access(0, 8'h08, 0, value, error);
    expect_value("fail, amplitude and band events", value[9:0], 10'h388);
    access(0, 8'h04, 0, value, error);
    expect_value("amplitude status bits", value[7:6], 2'b11);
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

    // One setting write is taken and waits to cross. The next is held to the limit and
    // refused, and pclk alone still serves the others.
    access(1, 8'h28, 32'd16, value, error);
    expect_value("first write with clk_ctl stopped taken", error, 0);
    access(1, 8'h28, 32'd32, value, error);
    expect_value("second write refused", error, 1);
    expect_value("second write held to the limit", waits, 256);
    access(1, 8'h08, 32'h3ff, value, error);
    expect_value("events cleared with clk_ctl stopped", error, 0);
    access(0, 8'h28, 0, value, error);
    expect_value("LOCK_WINDOW keeps the write taken", value[7:0], 16);
    ctl_running = 1'b1;
    repeat (8) @(posedge clk_ctl);
    expect_value("held write crosses when clk_ctl returns", lock_window, 16);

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
