`timescale 1ns/1ps
// Checks the mid-rise word for every thermometer count, both signs, bubbles and a missing stop.
module tdc_decode_tb;

  logic [9:0]        therm;
  logic              lead, done;
  logic signed [5:0] word;
  int                failures = 0;
  int                checks = 0;

  tdc_decode dut (
    .therm (therm),
    .lead  (lead),
    .done  (done),
    .word  (word)
  );

  task automatic check(input int expected, input string label);
    #1;
    checks++;
    if (int'(word) !== expected) begin
      failures++;
      $display("FAIL %s therm=%b lead=%0d done=%0d word=%0d expected=%0d",
               label, therm, lead, done, word, expected);
    end
  endtask

  initial begin
    // CLEAN THERMOMETER
    for (int count = 0; count <= 10; count++) begin
      for (int sign = 0; sign < 2; sign++) begin
        therm = 10'((1 << count) - 1);
        lead  = sign[0];
        done  = 1'b1;
        check((sign == 1 ? 1 : -1) * (2 * count + 1), "clean");

        // No stop before capture reads as full scale whatever the stages say
        done = 1'b0;
        check(sign == 1 ? 21 : -21, "no stop");
      end
    end

    // ONE BUBBLE
    // A zero inside the thermometer leaves count ones out of count + 1 stages.
    for (int count = 1; count <= 9; count++) begin
      for (int hole = 0; hole < count; hole++) begin
        for (int sign = 0; sign < 2; sign++) begin
          therm = 10'((1 << (count + 1)) - 1) & ~10'(1 << hole);
          lead  = sign[0];
          done  = 1'b1;
          check((sign == 1 ? 1 : -1) * (2 * count + 1), "bubble");
        end
      end
    end

    $display("tdc_decode_tb checks = %0d", checks);
    $display("tdc_decode_tb failures = %0d", failures);
    $finish;
  end

endmodule
