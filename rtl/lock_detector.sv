// Raises lock after a run of small TDC words and drops it when saturated words pile up.
module lock_detector (
  input  logic              clk,
  input  logic              rst_n,      // also pulled low by a reference timeout
  input  logic              valid,
  input  logic signed [4:0] word,       // half-steps
  input  logic              saturated,
  input  logic [7:0]        window,     // in-band words needed for lock
  input  logic              enable,     // lock may rise
  input  logic              clear,
  output logic              lock,
  output logic [7:0]        run         // consecutive in-band words, saturating
);

  localparam logic signed [4:0] LockBand  = 5'sd5;
  localparam logic [5:0]        LossLimit = 6'd16;   // saturated words in the last 32

  logic        lock_q, lock_d;
  logic [7:0]  run_q, run_d;
  logic [31:0] history_q, history_d;   // one bit a saturated word, while locked
  logic [5:0]  count_q, count_d;       // ones in history_q

  // WORD CLASSES
  logic       in_band;
  logic [7:0] run_next, window_min;

  assign in_band    = (word >= -LockBand) && (word <= LockBand);
  assign run_next   = (run_q == 8'hff) ? run_q : run_q + 8'd1;
  assign window_min = (window == 8'd0) ? 8'd1 : window;

  // NEXT STATE
  always_comb begin
    lock_d    = lock_q;
    run_d     = run_q;
    history_d = history_q;
    count_d   = count_q;

    if (clear) begin
      lock_d    = 1'b0;
      run_d     = 8'd0;
      history_d = '0;
      count_d   = 6'd0;
    end else if (valid) begin
      run_d = in_band ? run_next : 8'd0;

      if (!lock_q) begin
        lock_d = enable && in_band && (run_next >= window_min);
      end else begin
        history_d = {history_q[30:0], saturated};
        count_d   = count_q + {5'd0, saturated} - {5'd0, history_q[31]};
        if (count_d >= LossLimit) begin
          lock_d    = 1'b0;
          run_d     = 8'd0;
          history_d = '0;
          count_d   = 6'd0;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_q    <= 1'b0;
      run_q     <= 8'd0;
      history_q <= '0;
      count_q   <= 6'd0;
    end else begin
      lock_q    <= lock_d;
      run_q     <= run_d;
      history_q <= history_d;
      count_q   <= count_d;
    end
  end

  assign lock = lock_q;
  assign run  = run_q;

endmodule
