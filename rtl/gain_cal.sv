// Measures the locked loop gain with a fine-code dither and sets Kp for Kp*g = 0.07.
module gain_cal #(
  parameter int unsigned WordLag = 1   // cycles from a dither value to the word whose sign it gives, 1 or more
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              abort,
  input  logic signed [4:0] word,          // registered word, half-steps
  input  logic [7:0]        kp_now,        // Kp in force while the dither runs
  output logic signed [1:0] dither,        // fine LSB added after the filter
  output logic              done,          // one cycle; gain_load comes with it unless reject
  output logic              reject,        // level, last result was out of range
  output logic              gain_load,
  output logic [7:0]        kp,
  output logic [7:0]        ki
);

  // The loop stays closed at the gains in force while the fine code carries +1, -1, -1, +1
  // (period 4). The code moves half a cycle after each reference edge, so the dither moves
  // the divided edge of reference edge m by -c[m]/2 LSB-cycles, c[m] being the dither value
  // that the filter loads on the capture of that edge. The word then carries +g*c[m]/2
  // half-steps, and with the word's sign taken from c[m], over N words
  //   sum = N g / 2,  Kp = 0.07 / g = 0.035 N / sum.
  // For N = 16384 and Kp in 6 fraction bits, Kp is 36700 / sum, which the divider forms in
  // quarter codes (146801 / sum) so that the sum below rounds once. At 25 MHz the closed loop
  // lifts the response by 1 / (1 - Kp0 g / 2), with Kp0 the gain in force, so the estimate
  // reads g (1 + Kp0 g / 2) high, and 0.035 Kp0 (9/64 of its code in quarter codes) is added
  // back to Kp.
  localparam int unsigned  CountBits    = 14;          // N = 2^14 words
  localparam logic [17:0]  GainConstant = 18'd146801;
  localparam logic [19:0]  MinimumSum   = 20'd512;     // g below 0.0625 is taken as a fault
  localparam logic [3:0]   Correction   = 4'd9;        // quarter codes per 64 codes in force
  localparam logic [4:0]   DivideBits   = 5'd18;

  typedef enum logic [1:0] {
    GcIdle,
    GcDither,
    GcDrain,
    GcDivide
  } phase_e;

  phase_e                 phase_q, phase_d;
  logic [CountBits-1:0]   count_q, count_d;
  logic [1:0]             drain_q, drain_d;
  logic signed [19:0]     sum_q, sum_d;
  logic [19:0]            remainder_q, remainder_d;
  logic [17:0]            quotient_q, quotient_d;
  logic [4:0]             divide_q, divide_d;
  logic                   reject_q, reject_d;
  logic                   done_q, done_d;
  logic                   load_q, load_d;
  logic [7:0]             kp_q, kp_d;
  logic [7:0]             kp_start_q;

  // DITHER
  logic dithering, negative_now;

  assign dithering    = (phase_q == GcDither);
  assign negative_now = count_q[1] ^ count_q[0];   // -1 in the middle two cycles of four
  assign dither       = !dithering ? 2'sd0 : (negative_now ? -2'sd1 : 2'sd1);

  // WORD SIGNS
  // The sign of each dither value waits WordLag cycles for the word that it moved.
  logic [WordLag:0] tag_valid, tag_negative;
  logic [WordLag-1:0] tag_valid_q, tag_negative_q;

  assign tag_valid    = {tag_valid_q[WordLag-1:0] & {WordLag{!abort}}, dithering && !abort};
  assign tag_negative = {tag_negative_q[WordLag-1:0], negative_now};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tag_valid_q    <= '0;
      tag_negative_q <= '0;
    end else begin
      tag_valid_q    <= tag_valid[WordLag-1:0];
      tag_negative_q <= tag_negative[WordLag-1:0];
    end
  end

  logic signed [19:0] word_wide;

  assign word_wide = 20'(word);

  // DIVISION
  logic [20:0] trial;
  logic [19:0] divisor;
  logic        dividend_bit;
  logic [9:0]  correction;
  logic [18:0] result;

  assign divisor      = sum_q;
  assign dividend_bit = GainConstant[5'd17 - divide_q];
  assign trial        = {remainder_q, dividend_bit} - {1'b0, divisor};
  assign correction   = 10'((12'(kp_start_q) * 12'(Correction) + 12'd32) >> 6);

  // NEXT STATE
  always_comb begin
    phase_d     = phase_q;
    count_d     = count_q;
    drain_d     = drain_q;
    sum_d       = sum_q;
    remainder_d = remainder_q;
    quotient_d  = quotient_q;
    divide_d    = divide_q;
    reject_d    = reject_q;
    done_d      = 1'b0;
    load_d      = 1'b0;
    kp_d        = kp_q;
    result      = '0;

    if (tag_valid[WordLag]) begin
      sum_d = tag_negative[WordLag] ? sum_q - word_wide : sum_q + word_wide;
    end

    unique case (phase_q)
      GcIdle: begin
        if (start) begin
          phase_d = GcDither;
          count_d = '0;
          sum_d   = '0;
        end
      end
      GcDither: begin
        count_d = count_q + 1'b1;
        if (&count_q) begin
          phase_d = GcDrain;
          drain_d = 2'd0;
        end
      end
      GcDrain: begin
        drain_d = drain_q + 2'd1;
        if (32'(drain_q) + 1 >= WordLag) begin
          phase_d     = GcDivide;
          remainder_d = '0;
          quotient_d  = '0;
          divide_d    = 5'd0;
        end
      end
      GcDivide: begin
        if (sum_q < $signed(MinimumSum)) begin
          phase_d  = GcIdle;
          reject_d = 1'b1;
          done_d   = 1'b1;
        end else begin
          divide_d = divide_q + 5'd1;
          if (trial[20]) begin
            remainder_d = {remainder_q[18:0], dividend_bit};
            quotient_d  = {quotient_q[16:0], 1'b0};
          end else begin
            remainder_d = trial[19:0];
            quotient_d  = {quotient_q[16:0], 1'b1};
          end
          if (divide_q == DivideBits - 5'd1) begin
            result   = (19'(quotient_d) + 19'(correction) + 19'd2) >> 2;
            phase_d  = GcIdle;
            reject_d = 1'b0;
            done_d   = 1'b1;
            load_d   = 1'b1;
            kp_d     = (result > 19'd255) ? 8'd255 : (result == 19'd0 ? 8'd1 : result[7:0]);
          end
        end
      end
      default: phase_d = GcIdle;
    endcase

    if (abort) begin
      phase_d = GcIdle;
      done_d  = 1'b0;
      load_d  = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_q     <= GcIdle;
      count_q     <= '0;
      drain_q     <= 2'd0;
      sum_q       <= '0;
      remainder_q <= '0;
      quotient_q  <= '0;
      divide_q    <= 5'd0;
      reject_q    <= 1'b0;
      done_q      <= 1'b0;
      load_q      <= 1'b0;
      kp_q        <= 8'd0;
      kp_start_q  <= 8'd0;
    end else begin
      phase_q     <= phase_d;
      count_q     <= count_d;
      drain_q     <= drain_d;
      sum_q       <= sum_d;
      remainder_q <= remainder_d;
      quotient_q  <= quotient_d;
      divide_q    <= divide_d;
      reject_q    <= reject_d;
      done_q      <= done_d;
      load_q      <= load_d;
      kp_q        <= kp_d;
      if (start && phase_q == GcIdle) kp_start_q <= kp_now;
    end
  end

  assign done      = done_q;
  assign reject    = reject_q;
  assign gain_load = load_q;
  assign kp        = kp_q;
  assign ki        = kp_q;

endmodule
