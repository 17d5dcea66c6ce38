// Proportional-integral filter from the TDC word to the 9-bit fine code.
module loop_filter (
  input  logic              clk,
  input  logic              rst_n,

  input  logic              enable,       // low pins the fine code at the preset
  input  logic              update,       // word is valid on this edge
  input  logic              hold,         // freezes the integrator
  input  logic              acquire,      // 4x kp and 8x ki
  input  logic              preset_load,
  input  logic [20:0]       preset,       // fine LSB, 12 fraction bits
  input  logic              gain_load,
  input  logic [7:0]        kp_in,        // fine LSB per half-step, 6 fraction bits
  input  logic [7:0]        ki_in,        // fine LSB per half-step, 12 fraction bits
  input  logic signed [5:0] word,         // half-steps

  output logic [8:0]        fine,
  output logic [8:0]        fine_next,
  output logic [20:0]       integrator,
  output logic [7:0]        kp,
  output logic [7:0]        ki
);

  localparam logic [7:0]  KpReset     = 8'd40;   // 5/8
  localparam logic [7:0]  KiReset     = 8'd40;   // 5/512, Kp/64
  localparam logic [20:0] IntegralMax = 21'(511 << 12);

  logic [7:0]  kp_q, ki_q;
  logic [20:0] integral_q, integral_d;
  logic [8:0]  fine_q, fine_d;

  // GAINS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_q <= KpReset;
      ki_q <= KiReset;
    end else if (gain_load) begin
      kp_q <= kp_in;
      ki_q <= ki_in;
    end
  end

  logic [9:0]  kp_eff;
  logic [10:0] ki_eff;

  assign kp_eff = acquire ? {kp_q, 2'b00} : {2'b00, kp_q};
  assign ki_eff = acquire ? {ki_q, 3'b000} : {3'b000, ki_q};

  // PATH PRODUCTS
  // Both products are in units of 2^-12 fine LSB.
  logic signed [23:0] proportional, increment;

  assign proportional = ($signed({1'b0, kp_eff}) * word) <<< 6;
  assign increment    = $signed({1'b0, ki_eff}) * word;

  // INTEGRATOR
  logic signed [23:0] integral_sum;
  logic [20:0]        integral_step, integral_run, preset_value;

  assign integral_sum  = $signed({3'b000, integral_q}) + increment;
  assign integral_step = (integral_sum < 0) ? '0 :
                         (integral_sum > $signed({3'b000, IntegralMax})) ? IntegralMax :
                         integral_sum[20:0];
  assign integral_run  = hold ? integral_q : integral_step;
  assign preset_value  = (preset > IntegralMax) ? IntegralMax : preset;

  // FINE CODE
  // Round half up to the nearest code, then clamp to the bank.
  logic signed [23:0] fine_sum, fine_rounded;
  logic [8:0]         fine_run, fine_preset;

  assign fine_sum     = $signed({3'b000, integral_run}) + proportional + 24'sd2048;
  assign fine_rounded = fine_sum >>> 12;
  assign fine_run     = (fine_rounded < 0) ? 9'd0 :
                        (fine_rounded > 24'sd511) ? 9'd511 :
                        fine_rounded[8:0];
  assign fine_preset  = 9'((22'(preset_value) + 22'd2048) >> 12);

  // NEXT STATE
  always_comb begin
    integral_d = integral_q;
    fine_d     = fine_q;

    if (!enable || preset_load) begin
      integral_d = preset_value;
      fine_d     = fine_preset;
    end else if (update) begin
      integral_d = integral_run;
      fine_d     = fine_run;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral_q <= '0;
      fine_q     <= '0;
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
