`timescale 1ns/1ps
// Runs the band search and its check count against divided-cycle counts from a tank model, over the whole bank.
module band_search_tb;

  localparam real Unit = 7.133e-3;
  localparam real Lsb  = 9.615e-5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        check = 1'b0;
  logic        abort = 1'b0;
  logic [11:0] div_count = '0;
  logic [5:0]  coarse;
  logic        done, edge_low, edge_high;

  int failures = 0;
  int checks = 0;

  band_search dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .check     (check),
    .abort     (abort),
    .div_count (div_count),
    .coarse    (coarse),
    .done      (done),
    .edge_low  (edge_low),
    .edge_high (edge_high)
  );

  always #5 clk = !clk;

  task automatic expect_value(input string label, input int actual, input int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", label, actual, expected);
    end
  endtask

  // DIVIDED COUNT
  // Divided cycles per reference cycle are f/3.2 GHz at the code on the bank. The count
  // reaches the search two cycles late, as through the Gray synchroniser.
  real f_top = 3.55;
  real push  = 0.0;      // relative frequency change once the search has ended
  real phase = 0.0;
  int  delayed [2];

  function automatic real frequency(input int code);
    return f_top / $sqrt(1.0 + Unit * code + Lsb * 255.0);
  endfunction

  always @(posedge clk) begin
    phase      = phase + frequency(coarse) * (1.0 + push) / 3.2;
    div_count <= 12'(delayed[1]);
    delayed[1] = delayed[0];
    delayed[0] = int'($floor(phase)) % 4096;
  end

  // The ideal band is the highest code that is still above 3.2 GHz.
  function automatic int ideal_band();
    int best = 0;
    for (int c = 0; c < 64; c++) if (frequency(c) > 3.2) best = c;
    return best;
  endfunction

  task automatic search(output int result, output int cycles);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    cycles = -1;
    for (int k = 0; k < 2000; k++) begin
      @(posedge clk);
      #1;
      if (done) begin
        cycles = k + 2;
        break;
      end
    end
    result = coarse;
  endtask

  // The check count: one step of 264 cycles at the result, then the result moves one
  // unit when the count is more than one off 256.
  task automatic check_count(output int result, output int cycles, output int counted,
                             output bit moved);
    int held;
    @(negedge clk);
    check = 1'b1;
    held  = coarse;
    @(negedge clk);
    check   = 1'b0;
    cycles  = -1;
    counted = -1;
    moved   = 1'b0;
    for (int k = 0; k < 400; k++) begin
      @(posedge clk);
      if (dut.checking_q && dut.cycle_q == 9'd263) counted = int'(dut.counted);
      #1;
      if (done) begin
        cycles = k + 2;
        break;
      end
      moved |= (coarse != held);
    end
    result = coarse;
  endtask

  int result, cycles, ideal, band, counted, expected;
  bit moved;

  initial begin
    #12 rst_n = 1'b1;

    // Every band from 0 to 63 as the target, with the phase of the count varied.
    for (int target = 0; target < 64; target += 3) begin
      f_top = 3.2 * $sqrt(1.0 + Unit * (target + 0.37) + Lsb * 255.0);
      phase = 0.21 * target;
      ideal = ideal_band();
      search(result, cycles);
      expect_value($sformatf("search %0d cycles", target), cycles, 6 * 264 + 1);
      // A count is 12.5 MHz, so the band found lies within a count of 3.2 GHz, or a count
      // and a coarse step above it.
      checks++;
      if (frequency(result) < 3.2 - 0.0125 || frequency(result) > 3.2 + 0.0125 + frequency(result)
          - frequency(result + 1)) begin
        failures++;
        $display("FAIL band %0d (%0.4f GHz) for an ideal band %0d", result, frequency(result), ideal);
      end
      expect_value($sformatf("no edge flag at target %0d", target), edge_low || edge_high,
                   result == 0 || result == 63);
    end

    // Check counts after a push of the frequency, both ways and none. The band is held
    // while the check counts.
    for (int target = 5; target < 64; target += 13) begin
      for (int way = -1; way <= 1; way++) begin
        f_top = 3.2 * $sqrt(1.0 + Unit * (target + 0.37) + Lsb * 255.0);
        phase = 0.13 * target;
        push  = 0.0;
        search(band, cycles);
        push = 0.015 * way;
        check_count(result, cycles, counted, moved);
        expected = counted > 257 ? band + 1 : (counted < 255 ? band - 1 : band);
        expect_value($sformatf("check cycles at %0d, push %0d", target, way), cycles, 264 + 1);
        expect_value($sformatf("band held in the check at %0d, push %0d", target, way), moved, 0);
        expect_value($sformatf("check result at %0d, push %0d, count %0d", target, way, counted),
                     result, expected);
        if (way != 0) begin
          expect_value($sformatf("push %0d at %0d steps towards 3.2 GHz", way, target), result - band, way);
        end
      end
    end
    push = 0.0;

    // The check stops at either end of the bank.
    f_top = 4.3;
    search(band, cycles);
    check_count(result, cycles, counted, moved);
    expect_value("check at code 63 stays", result, 63);
    expect_value("check keeps the high edge flag", edge_high, 1);
    f_top = 3.1;
    search(band, cycles);
    check_count(result, cycles, counted, moved);
    expect_value("check at code 0 stays", result, 0);

    // A range wholly above and wholly below 3.2 GHz.
    f_top = 4.3;
    search(result, cycles);
    expect_value("range above: code 63", result, 63);
    expect_value("range above: high edge flag", edge_high, 1);
    expect_value("range above: no low edge flag", edge_low, 0);
    f_top = 3.1;
    search(result, cycles);
    expect_value("range below: code 0", result, 0);
    expect_value("range below: low edge flag", edge_low, 1);
    expect_value("range below: no high edge flag", edge_high, 0);

    // An abort ends the search with no done.
    f_top = 3.55;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (300) @(posedge clk);
    @(negedge clk);
    abort = 1'b1;
    @(negedge clk);
    abort = 1'b0;
    cycles = 0;
    repeat (2000) begin
      @(posedge clk);
      #1;
      cycles += done;
    end
    expect_value("no done after an abort", cycles, 0);

    $display("band_search_tb checks = %0d", checks);
    $display("band_search_tb failures = %0d", failures);
    $finish;
  end

endmodule
