`timescale 1ns/1ps
// Checks the lock window, the 16-in-32 loss rule, the enable and the clears of the lock detector.
module lock_detector_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              valid = 1'b0;
  logic signed [4:0] word = '0;
  logic              saturated = 1'b0;
  logic [7:0]        window = 8'd8;
  logic              enable = 1'b1;
  logic              clear = 1'b0;
  logic              lock;
  logic [7:0]        run;

  int failures = 0;
  int checks = 0;
  int held;

  lock_detector dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .valid     (valid),
    .word      (word),
    .saturated (saturated),
    .window    (window),
    .enable    (enable),
    .clear     (clear),
    .lock      (lock),
    .run       (run)
  );

  always #5 clk = !clk;

  task automatic expect_value(input string label, input int actual, input int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", label, actual, expected);
    end
  endtask

  // One word on the next edge, then the outputs just after it.
  task automatic give(input int value, input bit is_saturated);
    @(negedge clk);
    valid     = 1'b1;
    word      = 5'(value);
    saturated = is_saturated;
    @(posedge clk);
    #1;
  endtask

  task automatic restart();
    @(negedge clk);
    clear = 1'b1;
    @(posedge clk);
    #1;
    clear = 1'b0;
    expect_value("lock after a clear", lock, 0);
    expect_value("run after a clear", run, 0);
  endtask

  initial begin
    #12 rst_n = 1'b1;

    // WINDOW
    // Seven in-band words (+-5 at the edges of the band), an outside word, then eight.
    for (int k = 0; k < 7; k++) give(k % 2 ? 5 : -5, 1'b0);
    expect_value("no lock after 7 words", lock, 0);
    give(7, 1'b0);
    expect_value("run restarts on a word of 7", run, 0);
    for (int k = 0; k < 7; k++) give(1, 1'b0);
    expect_value("no lock after 7 new words", lock, 0);
    give(-1, 1'b0);
    expect_value("lock on the 8th word", lock, 1);

    // Invalid cycles neither count nor break the run.
    restart();
    for (int k = 0; k < 4; k++) give(3, 1'b0);
    @(negedge clk);
    valid = 1'b0;
    word  = 5'sd11;
    repeat (3) @(posedge clk);
    for (int k = 0; k < 4; k++) give(3, 1'b0);
    expect_value("lock across invalid cycles", lock, 1);

    // ENABLE
    restart();
    enable = 1'b0;
    for (int k = 0; k < 20; k++) give(1, 1'b0);
    expect_value("no lock while disabled", lock, 0);
    expect_value("run counts while disabled", run, 20);
    enable = 1'b1;
    give(1, 1'b0);
    expect_value("lock on the first word once enabled", lock, 1);

    // WINDOW OF ZERO ACTS AS ONE
    restart();
    window = 8'd0;
    give(1, 1'b0);
    expect_value("window 0 locks on one word", lock, 1);
    window = 8'd8;

    // LOSS: 15 saturated words in 32 hold, the 16th drops lock
    restart();
    for (int k = 0; k < 8; k++) give(1, 1'b0);
    expect_value("locked before the loss test", lock, 1);
    for (int k = 0; k < 32; k++) give(k % 2 ? 11 : 1, k % 2 == 1);
    expect_value("16 saturated words in 32 drop lock", lock, 0);
    restart();
    for (int k = 0; k < 8; k++) give(1, 1'b0);
    for (int k = 0; k < 30; k++) give(k % 2 ? -9 : 1, k % 2 == 1);
    give(1, 1'b0);
    give(1, 1'b0);
    expect_value("15 saturated words in 32 hold lock", lock, 1);
    restart();
    for (int k = 0; k < 8; k++) give(1, 1'b0);
    held = 1;
    for (int k = 0; k < 96; k++) begin
      give(k % 32 < 15 ? 11 : 3, k % 32 < 15);
      held = held && lock;
    end
    expect_value("15 saturated words in every 32 hold lock", held, 1);

    // Saturated words before lock are not counted against it.
    restart();
    for (int k = 0; k < 20; k++) give(11, 1'b1);
    for (int k = 0; k < 8; k++) give(1, 1'b0);
    for (int k = 0; k < 15; k++) give(11, 1'b1);
    expect_value("history starts at lock", lock, 1);

    // ASYNCHRONOUS CLEAR
    #2 rst_n = 1'b0;
    #1;
    expect_value("lock falls at once with the reset", lock, 0);
    #3 rst_n = 1'b1;

    $display("lock_detector_tb checks = %0d", checks);
    $display("lock_detector_tb failures = %0d", failures);
    $finish;
  end

endmodule
