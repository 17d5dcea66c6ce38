// Binary search of the coarse band, and its check count, on divided cycles counted over 256 reference cycles.
module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        check,        // one more count at the result, stepping it by one if off
  input  logic        abort,
  input  logic [11:0] div_count,    // divided cycles, already in this clock domain
  output logic [5:0]  coarse,
  output logic        done,         // one cycle, coarse holds the result
  output logic        edge_low,     // every step was slow: the result is code 0
  output logic        edge_high     // every step was fast: the result is code 63
);

  localparam logic [8:0]  SettleCycles = 9'd8;
  localparam logic [8:0]  StepCycles   = 9'd264;   // settling and 256 counted cycles
  localparam logic [11:0] Target       = 12'd256;

  logic        busy_q, busy_d;
  logic        checking_q, checking_d;
  logic        done_q, done_d;
  logic [2:0]  bit_q, bit_d;          // bit under trial, 5 down to 0
  logic [8:0]  cycle_q, cycle_d;
  logic [11:0] start_count_q, start_count_d;
  logic [5:0]  result_q, result_d;
  logic        all_fast_q, all_fast_d;
  logic        all_slow_q, all_slow_d;

  logic [5:0]  trial_bit;
  logic [11:0] count_q, counted;
  logic        fast, far_fast, far_slow;

  // The count is registered here first, to keep the Gray decode off the decision. Both
  // ends of the window move by the same cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_q <= 12'd0;
    end else begin
      count_q <= div_count;
    end
  end

  assign trial_bit = 6'd1 << bit_q;
  assign counted   = count_q - start_count_q;
  assign fast      = (counted > Target);
  assign far_fast  = (counted > Target + 12'd1);
  assign far_slow  = (counted < Target - 12'd1);

  // NEXT STATE
  always_comb begin
    busy_d        = busy_q;
    checking_d    = checking_q;
    done_d        = 1'b0;
    bit_d         = bit_q;
    cycle_d       = cycle_q;
    start_count_d = start_count_q;
    result_d      = result_q;
    all_fast_d    = all_fast_q;
    all_slow_d    = all_slow_q;

    if (abort) begin
      busy_d     = 1'b0;
      checking_d = 1'b0;
    end else if (start) begin
      busy_d     = 1'b1;
      checking_d = 1'b0;
      bit_d      = 3'd5;
      cycle_d    = 9'd0;
      result_d   = 6'd0;
      all_fast_d = 1'b1;
      all_slow_d = 1'b1;
    end else if (check) begin
      busy_d     = 1'b1;
      checking_d = 1'b1;
      cycle_d    = 9'd0;
    end else if (busy_q) begin
      cycle_d = cycle_q + 9'd1;

      if (cycle_q == SettleCycles - 9'd1) begin
        start_count_d = count_q;
      end

      if (cycle_q == StepCycles - 9'd1) begin
        cycle_d = 9'd0;
        if (checking_q) begin
          // The check count moves the result one unit towards the target when it is more
          // than one count off, after the tail code has pushed the frequency.
          busy_d     = 1'b0;
          checking_d = 1'b0;
          done_d     = 1'b1;
          if (far_fast && result_q != 6'd63) begin
            result_d = result_q + 6'd1;
          end else if (far_slow && result_q != 6'd0) begin
            result_d = result_q - 6'd1;
          end
        end else begin
          // A fast DCO needs more capacitance, so the trial unit is kept.
          result_d   = fast ? (result_q | trial_bit) : result_q;
          all_fast_d = all_fast_q && fast;
          all_slow_d = all_slow_q && !fast;
          if (bit_q == 3'd0) begin
            busy_d = 1'b0;
            done_d = 1'b1;
          end else begin
            bit_d = bit_q - 3'd1;
          end
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy_q        <= 1'b0;
      checking_q    <= 1'b0;
      done_q        <= 1'b0;
      bit_q         <= 3'd5;
      cycle_q       <= 9'd0;
      start_count_q <= 12'd0;
      result_q      <= 6'd0;
      all_fast_q    <= 1'b0;
      all_slow_q    <= 1'b0;
    end else begin
      busy_q        <= busy_d;
      checking_q    <= checking_d;
      done_q        <= done_d;
      bit_q         <= bit_d;
      cycle_q       <= cycle_d;
      start_count_q <= start_count_d;
      result_q      <= result_d;
      all_fast_q    <= all_fast_d;
      all_slow_q    <= all_slow_d;
    end
  end

  logic searching;

  assign searching = busy_q && !checking_q;
  assign coarse    = searching ? (result_q | trial_bit) : result_q;
  assign done      = done_q;
  assign edge_low  = all_slow_q && !searching;
  assign edge_high = all_fast_q && !searching;

endmodule
