// Measures the loop gain in lock with open-loop fine steps and sets Kp for Kp*g = 0.07.
module gain_cal (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              abort,
  input  logic signed [4:0] word,          // registered word, half-steps
  output logic              open_loop,
  output logic signed [4:0] open_offset,   // fine LSB added to the held integrator
  output logic              done,          // one cycle; gain_load comes with it unless reject
  output logic              reject,        // level, last result was out of range
  output logic              gain_load,
  output logic [7:0]        kp,
  output logic [7:0]        ki
);

  // Each step holds the fine code 8 LSB off the integrator for 6 cycles, with the sign
  // alternating, starting with the slower DCO so that the words run to the longer
  // (positive) side of the line. The words of a step are weighted -5, -3, -1, 1, 3, 5,
  // a least-squares slope, so that over 8 steps
  //   sum = -8 LSB * 35 * 8 * g = -2240 g,  Kp = 0.07 / g = 156.8 / (-sum).
  // In 6 fraction bits Kp is 10035 / (-sum), and Ki = Kp/64 has the same code.
  localparam logic [3:0]  Steps        = 4'd8;
  localparam logic [2:0]  StepCycles   = 3'd6;
  localparam logic [1:0]  WordLag      = 2'd2;     // cycles from a step's code to its first word
  localparam logic [13:0] GainConstant = 14'd10035;
  localparam logic [10:0] MinimumSum   = 11'd40;   // g below 0.018 is taken as a fault
  localparam logic [3:0]  DivideBits   = 4'd14;

  typedef enum logic [1:0] {
    GcIdle,
    GcStep,
    GcDrain,
    GcDivide
  } phase_e;

  phase_e             phase_q, phase_d;
  logic [3:0]         step_q, step_d;
  logic [2:0]         cycle_q, cycle_d;
  logic [1:0]         drain_q, drain_d;
  logic signed [12:0] sum_q, sum_d;
  logic [13:0]        remainder_q, remainder_d;
  logic [13:0]        quotient_q, quotient_d;
  logic [3:0]         divide_q, divide_d;
  logic               reject_q, reject_d;
  logic               done_q, done_d;
  logic               load_q, load_d;
  logic [7:0]         kp_q, kp_d;

  // WORD TAGS
  // Each cycle of a step tags the word that arrives WordLag cycles later.
  logic [WordLag-1:0] tag_valid_q;
  logic [WordLag-1:0] tag_negative_q;
  logic [2:0]         tag_index_q [WordLag];

  logic current_valid, current_negative;

  assign current_valid    = (phase_q == GcStep);
  assign current_negative = !step_q[0];   // even steps run the DCO slower

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tag_valid_q    <= '0;
      tag_negative_q <= '0;
      for (int k = 0; k < WordLag; k++) tag_index_q[k] <= 3'd0;
    end else begin
      tag_valid_q    <= {tag_valid_q[WordLag-2:0], current_valid && !abort};
      tag_negative_q <= {tag_negative_q[WordLag-2:0], current_negative};
      tag_index_q[0] <= cycle_q;
      for (int k = 1; k < WordLag; k++) tag_index_q[k] <= tag_index_q[k-1];
    end
  end

  logic signed [10:0] weight, word_wide, product;

  assign weight    = $signed({7'd0, tag_index_q[WordLag-1], 1'b0}) - 11'sd5;
  assign word_wide = 11'(word);
  assign product   = weight * word_wide;

  // DIVISION
  logic [14:0] trial;
  logic [10:0] divisor;

  assign divisor = 11'(-sum_q);
  assign trial   = {remainder_q, GainConstant[4'd13 - divide_q]} - {4'd0, divisor};

  // NEXT STATE
  always_comb begin
    phase_d     = phase_q;
    step_d      = step_q;
    cycle_d     = cycle_q;
    drain_d     = drain_q;
    sum_d       = sum_q;
    remainder_d = remainder_q;
    quotient_d  = quotient_q;
    divide_d    = divide_q;
    reject_d    = reject_q;
    done_d      = 1'b0;
    load_d      = 1'b0;
    kp_d        = kp_q;

    if (tag_valid_q[WordLag-1]) begin
      sum_d = tag_negative_q[WordLag-1] ? sum_q - 13'(product) : sum_q + 13'(product);
    end

    unique case (phase_q)
      GcIdle: begin
        if (start) begin
          phase_d = GcStep;
          step_d  = 4'd0;
          cycle_d = 3'd0;
          sum_d   = '0;
        end
      end
      GcStep: begin
        cycle_d = cycle_q + 3'd1;
        if (cycle_q == StepCycles - 3'd1) begin
          cycle_d = 3'd0;
          step_d  = step_q + 4'd1;
          if (step_q == Steps - 4'd1) begin
            phase_d = GcDrain;
            drain_d = 2'd0;
          end
        end
      end
      GcDrain: begin
        drain_d = drain_q + 2'd1;
        if (drain_q == WordLag - 2'd1) begin
          phase_d     = GcDivide;
          remainder_d = '0;
          quotient_d  = '0;
          divide_d    = 4'd0;
        end
      end
      GcDivide: begin
        if (sum_q > -$signed({2'b00, MinimumSum})) begin
          phase_d  = GcIdle;
          reject_d = 1'b1;
          done_d   = 1'b1;
        end else begin
          divide_d = divide_q + 4'd1;
          if (trial[14]) begin
            remainder_d = {remainder_q[12:0], GainConstant[4'd13 - divide_q]};
            quotient_d  = {quotient_q[12:0], 1'b0};
          end else begin
            remainder_d = trial[13:0];
            quotient_d  = {quotient_q[12:0], 1'b1};
          end
          if (divide_q == DivideBits - 4'd1) begin
            phase_d  = GcIdle;
            reject_d = 1'b0;
            done_d   = 1'b1;
            load_d   = 1'b1;
            kp_d     = (quotient_d > 14'd255) ? 8'd255 : quotient_d[7:0];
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
      step_q      <= 4'd0;
      cycle_q     <= 3'd0;
      drain_q     <= 2'd0;
      sum_q       <= '0;
      remainder_q <= '0;
      quotient_q  <= '0;
      divide_q    <= 4'd0;
      reject_q    <= 1'b0;
      done_q      <= 1'b0;
      load_q      <= 1'b0;
      kp_q        <= 8'd0;
    end else begin
      phase_q     <= phase_d;
      step_q      <= step_d;
      cycle_q     <= cycle_d;
      drain_q     <= drain_d;
      sum_q       <= sum_d;
      remainder_q <= remainder_d;
      quotient_q  <= quotient_d;
      divide_q    <= divide_d;
      reject_q    <= reject_d;
      done_q      <= done_d;
      load_q      <= load_d;
      kp_q        <= kp_d;
    end
  end

  assign open_loop   = (phase_q == GcStep);
  assign open_offset = current_negative ? -5'sd8 : 5'sd8;
  assign done        = done_q;
  assign reject      = reject_q;
  assign gain_load   = load_q;
  assign kp          = kp_q;
  assign ki          = kp_q;

endmodule
