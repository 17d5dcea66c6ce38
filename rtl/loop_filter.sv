// Proportional-integral filter from the TDC count to the 9-bit fine code.
module loop_filter #(
  parameter logic [7:0]  KpReset           = 8'd40,       // 5/8
  parameter logic [7:0]  KiReset           = 8'd40,       // 5/512, Kp/64
  parameter logic [5:0]  SatWeightReset    = 6'd21,
  parameter logic [20:0] IntegratorReset   = 21'h100000   // 256.0
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               update,          // the word is valid and the loop is closed
  input  logic               acquire,         // 4x kp, 8x ki and the acquisition weight
  input  logic [10:0]        position,        // one-hot m; the word is 2m - 9 half-steps
  input  logic               done,
  input  logic               up_hold,
  input  logic [5:0]         sat_weight,      // half-steps given to a saturated word
  input  logic [5:0]         sat_weight_acq,  // the same, integrator during acquisition

  input  logic               preset_load,
  input  logic               preset_mid,      // load 256.0 in place of the preset
  input  logic [20:0]        preset,          // fine LSB, 12 fraction bits
  input  logic               gain_load,
  input  logic [7:0]         kp_in,           // fine LSB per half-step, 6 fraction bits
  input  logic [7:0]         ki_in,           // fine LSB per half-step, 12 fraction bits
  input  logic               offset_load,
  input  logic signed [13:0] offset,          // fine LSB, 4 fraction bits
  input  logic               open_loop,       // integrator held, fine = round(I) + open_offset
  input  logic signed [4:0]  open_offset,

  output logic [8:0]         fine,
  output logic [8:0]         fine_next,
  output logic [20:0]        integrator,      // 0 to 511.0
  output logic [7:0]         kp,
  output logic [7:0]         ki
);

  // In units of 2^-12 fine LSB, with w = 2m - 9 or the saturated weight,
  //   integral = clamp(I + offset + Ki*w),  fine = round(clamp(integral + 64*Kp*w)),
  // where the second clamp takes the unclamped integral. The TDC word arrives late in
  // the cycle, so both sums are formed early for every word it can be, and the word only
  // selects among them. The gain terms are registered, so a change of gains, weights or
  // mode reaches the sums one cycle after the registers take it.
  localparam int unsigned        Words       = 11;            // m = 1 to 9, then -sat, +sat
  localparam logic signed [25:0] IntegralMax = 26'sd2093056;   // 511 << 12
  localparam logic signed [25:0] Half        = 26'sd2048;
  localparam logic [13:0]        SatPReset   = 14'(KpReset * SatWeightReset);
  localparam logic [13:0]        SatIReset   = 14'(KiReset * SatWeightReset);
  localparam logic [20:0]        Middle      = 21'(256 << 12);

  // The sum carries its rounding half already.
  function automatic logic [8:0] fine_of(input logic signed [25:0] rounded);
    if (rounded < 0) return 9'd0;
    if (rounded[25:21] != 5'd0) return 9'd511;
    return rounded[20:12];
  endfunction

  // GAINS
  logic [7:0] kp_q, ki_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_q <= KpReset;
      ki_q <= KiReset;
    end else if (gain_load) begin
      kp_q <= kp_in;
      ki_q <= ki_in;
    end
  end

  // GAIN TERMS
  logic [10:0] gain_i_q;    // Ki, 2^-12 LSB per half-step
  logic [16:0] gain_c_q;    // Ki + 64 Kp
  logic [16:0] sat_i_q;     // Ki times the integrator weight
  logic [22:0] sat_c_q;     // the same plus 64 Kp times the proportional weight

  logic [10:0] gain_i_d;
  logic [16:0] gain_p_d, sat_i_d;
  logic [22:0] sat_p_d;
  logic [5:0]  weight_i;
  logic [13:0] kp_weight, ki_weight;

  assign weight_i  = acquire ? sat_weight_acq : sat_weight;
  assign kp_weight = kp_q * sat_weight;
  assign ki_weight = ki_q * weight_i;
  assign gain_i_d  = acquire ? {ki_q, 3'b000} : 11'(ki_q);
  assign gain_p_d  = acquire ? {1'b0, kp_q, 8'd0} : 17'({kp_q, 6'd0});
  assign sat_i_d   = acquire ? {ki_weight, 3'b000} : 17'(ki_weight);
  assign sat_p_d   = acquire ? {1'b0, kp_weight, 8'd0} : 23'({kp_weight, 6'd0});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_i_q <= 11'(KiReset);
      gain_c_q <= 17'(KiReset) + 17'({KpReset, 6'd0});
      sat_i_q  <= 17'(SatIReset);
      sat_c_q  <= 23'(SatIReset) + 23'({SatPReset, 6'd0});
    end else begin
      gain_i_q <= gain_i_d;
      gain_c_q <= 17'(gain_i_d) + gain_p_d;
      sat_i_q  <= sat_i_d;
      sat_c_q  <= 23'(sat_i_d) + sat_p_d;
    end
  end

  // TERMS OF EACH WORD
  logic signed [25:0] term_i [Words];
  logic signed [25:0] term_c [Words];

  for (genvar k = 0; k < 9; k++) begin : g_term
    localparam logic signed [25:0] Word = 26'(2 * (k + 1) - 9);
    assign term_i[k] = Word * $signed({15'd0, gain_i_q});
    assign term_c[k] = Word * $signed({9'd0, gain_c_q}) + Half;
  end

  assign term_i[9]  = -$signed({9'd0, sat_i_q});
  assign term_c[9]  = Half - $signed({3'd0, sat_c_q});
  assign term_i[10] = $signed({9'd0, sat_i_q});
  assign term_c[10] = Half + $signed({3'd0, sat_c_q});

  // EARLY SUMS
  logic [20:0]        integral_q;
  logic signed [25:0] integral_now, offset_term;
  logic [20:0]        sum_i [Words];
  logic [8:0]         fine_word [Words];

  function automatic logic [20:0] clamp_field(input logic signed [25:0] value);
    if (value < 0) return '0;
    if (value > IntegralMax) return IntegralMax[20:0];
    return value[20:0];
  endfunction

  assign integral_now = $signed({5'd0, integral_q});
  assign offset_term  = offset_load ? (26'(offset) <<< 8) : '0;

  for (genvar k = 0; k < Words; k++) begin : g_sum
    assign sum_i[k]     = clamp_field(integral_now + offset_term + term_i[k]);
    assign fine_word[k] = fine_of(integral_now + offset_term + term_c[k]);
  end

  // LATE SELECT
  logic [Words-1:0] select;
  logic [20:0]      integral_run;
  logic [8:0]       fine_run;

  for (genvar k = 0; k < 9; k++) begin : g_select
    assign select[k] = done && position[k+1];
  end

  assign select[9]  = done ? position[0] : !up_hold;
  assign select[10] = done ? position[10] : up_hold;

  always_comb begin
    integral_run = '0;
    fine_run     = '0;
    for (int k = 0; k < Words; k++) begin
      integral_run = integral_run | (select[k] ? sum_i[k] : '0);
      fine_run     = fine_run | (select[k] ? fine_word[k] : '0);
    end
  end

  // PRESET
  // The rounding of the preset depends on the register alone, and the sequencer's choice
  // only selects, so that the state decode stays off the adder.
  logic [20:0] preset_clamped, preset_integral;
  logic [8:0]  preset_fine;

  assign preset_clamped  = clamp_field($signed({5'd0, preset}));
  assign preset_integral = preset_mid ? Middle : preset_clamped;
  assign preset_fine     = preset_mid ? 9'd256 : fine_of($signed({5'd0, preset_clamped}) + Half);

  // NEXT STATE
  logic [20:0] integral_d;
  logic [8:0]  fine_q, fine_d;

  always_comb begin
    integral_d = integral_q;
    fine_d     = fine_q;

    if (preset_load) begin
      integral_d = preset_integral;
      fine_d     = preset_fine;
    end else if (open_loop) begin
      fine_d = fine_of(integral_now + (26'(open_offset) <<< 12) + Half);
    end else if (update) begin
      integral_d = integral_run;
      fine_d     = fine_run;
    end else if (offset_load) begin
      integral_d = clamp_field(integral_now + offset_term);
      fine_d     = fine_of(integral_now + offset_term + Half);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral_q <= clamp_field($signed({5'd0, IntegratorReset}));
      fine_q     <= fine_of($signed({5'd0, IntegratorReset}) + Half);
    end else begin
      integral_q <= integral_d;
      fine_q     <= fine_d;
    end
  end

  assign fine       = fine_q;
  assign fine_next  = fine_d;
  assign integrator = integral_q;
  assign kp         = kp_q;
  assign ki         = ki_q;

endmodule
