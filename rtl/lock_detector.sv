// Raises lock after a run of small TDC words and drops it on saturated or wide words.
module lock_detector (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              valid,
  input  logic signed [5:0] word,
  input  logic [7:0]        window,   // consecutive words within the lock band
  output logic              lock
);

  localparam logic [4:0] LockBand  = 5'd5;
  localparam logic [4:0] WideBand  = 5'd13;
  localparam logic [4:0] FullScale = 5'd21;
  localparam logic [2:0] SatLimit  = 3'd4;
  localparam logic [5:0] WideLimit = 6'd16;

  logic        lock_q, lock_d;
  logic [7:0]  run_q, run_d;              // consecutive words within the lock band
  logic [2:0]  saturated_q, saturated_d;  // consecutive full-scale words
  logic [31:0] history_q, history_d;      // one bit a word beyond the wide band
  logic [5:0]  wide_q, wide_d;            // ones in history_q

  // WORD CLASSES
  logic [4:0] magnitude;
  logic       in_band, saturated, wide;

  assign magnitude = word[5] ? 5'(-word) : word[4:0];
  assign in_band   = (magnitude <= LockBand);
  assign wide      = (magnitude > WideBand);
  assign saturated = (magnitude >= FullScale);

  logic [7:0]  run_next, window_min;
  logic [31:0] history_shift;
  logic [5:0]  wide_shift;

  assign run_next   = (run_q == 8'hff) ? run_q : run_q + 8'd1;
  assign window_min = (window == 8'd0) ? 8'd1 : window;

  assign history_shift = {history_q[30:0], wide};
  assign wide_shift    = wide_q + {5'd0, wide} - {5'd0, history_q[31]};

  // NEXT STATE
  always_comb begin
    lock_d      = lock_q;
    run_d       = run_q;
    saturated_d = saturated_q;
    history_d   = history_q;
    wide_d      = wide_q;

    if (valid && !lock_q) begin
      run_d = in_band ? run_next : 8'd0;
      // The wide history starts empty at lock because the words that led up to
      // lock would otherwise count against it.
      if (in_band && run_next >= window_min) begin
        lock_d      = 1'b1;
        saturated_d = 3'd0;
        history_d   = '0;
        wide_d      = 6'd0;
      end
    end else if (valid) begin
      history_d   = history_shift;
      wide_d      = wide_shift;
      saturated_d = saturated ? saturated_q + 3'd1 : 3'd0;
      if (saturated_d >= SatLimit || wide_d >= WideLimit) begin
        lock_d = 1'b0;
        run_d  = 8'd0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_q      <= 1'b0;
      run_q       <= 8'd0;
      saturated_q <= 3'd0;
      history_q   <= '0;
      wide_q      <= 6'd0;
    end else begin
      lock_q      <= lock_d;
      run_q       <= run_d;
      saturated_q <= saturated_d;
      history_q   <= history_d;
      wide_q      <= wide_d;
    end
  end

  assign lock = lock_q;

endmodule
