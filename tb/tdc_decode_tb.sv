`timescale 1ns/1ps
// Decodes every thermometer pattern with done high and low and both levels of up_hold.
module tdc_decode_tb;

  logic [9:0]        therm;
  logic              done, up_hold;
  logic [10:0]       position;
  logic signed [4:0] word;
  logic              saturated;

  int failures = 0;
  int checks = 0;

  tdc_decode dut (
    .therm     (therm),
    .done      (done),
    .up_hold   (up_hold),
    .position  (position),
    .word      (word),
    .saturated (saturated)
  );

  task automatic expect_value(input string label, input int actual, input int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", label, actual, expected);
    end
  endtask

  function automatic int position_index(input logic [10:0] hot);
    int index = -1;
    for (int k = 0; k < 11; k++) begin
      if (hot[k]) index = (index == -1) ? k : 99;
    end
    return index;
  endfunction

  initial begin
    // CLEAN THERMOMETERS, EVERY SIGN
    for (int d = 0; d < 2; d++) begin
      for (int u = 0; u < 2; u++) begin
        for (int m = 0; m <= 10; m++) begin
          therm   = 10'((1 << m) - 1);
          done    = d[0];
          up_hold = u[0];
          #1;
          expect_value($sformatf("position of m = %0d", m), position_index(position), m);
          if (d) begin
            expect_value($sformatf("word of m = %0d", m), word, 2 * m - 9);
            expect_value($sformatf("saturated at m = %0d", m), saturated, m == 0 || m == 10);
          end else begin
            expect_value($sformatf("word with done low, up_hold %0d, m %0d", u, m), word, u ? 11 : -9);
            expect_value("saturated with done low", saturated, 1);
          end
        end
      end
    end

    // SINGLE WRONG BITS
    // One flipped bit of a clean thermometer moves the word by one step at most, and not at
    // all two or more places from the transition.
    done    = 1'b1;
    up_hold = 1'b0;
    for (int m = 0; m <= 10; m++) begin
      for (int flip = 0; flip < 10; flip++) begin
        int distance, found;
        therm    = 10'((1 << m) - 1) ^ 10'(1 << flip);
        distance = flip >= m ? flip - m : m - 1 - flip;
        #1;
        found = position_index(position);
        checks++;
        if (found < 0 || found > 10 || found - m > 1 || m - found > 1) begin
          failures++;
          $display("FAIL wrong bit %0d of m = %0d gives %0d", flip, m, found);
        end
        if (distance >= 2) expect_value($sformatf("wrong bit %0d of m = %0d", flip, m), found, m);
      end
    end

    // EVERY PATTERN
    // Whatever the arbiters give, exactly one position is hot and the word is 2m - 9.
    for (int pattern = 0; pattern < 1024; pattern++) begin
      therm = 10'(pattern);
      #1;
      checks++;
      if (position_index(position) < 0 || position_index(position) > 10) begin
        failures++;
        $display("FAIL pattern %b has no single position", therm);
      end else begin
        expect_value($sformatf("word of pattern %b", therm), word, 2 * position_index(position) - 9);
      end
    end

    $display("tdc_decode_tb checks = %0d", checks);
    $display("tdc_decode_tb failures = %0d", failures);
    $finish;
  end

endmodule
