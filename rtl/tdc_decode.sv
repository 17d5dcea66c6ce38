// Turns the TDC thermometer, lead and done bits into the signed mid-rise word.
module tdc_decode (
  input  logic [9:0]        therm,
  input  logic              lead,
  input  logic              done,
  output logic signed [5:0] word
);

  localparam logic [4:0] FullScale = 5'd21;

  logic [3:0] ones;
  logic [4:0] magnitude;

  // Count every set bit instead of looking for the first zero. A bubble then
  // costs at most one step.
  always_comb begin
    ones = 4'd0;
    for (int k = 0; k < 10; k++) begin
      ones = ones + {3'd0, therm[k]};
    end
  end

  // 2m + 1 half-steps, or full scale when no stop edge came
  assign magnitude = done ? {ones, 1'b1} : FullScale;

  assign word = lead ? $signed({1'b0, magnitude}) : -$signed({1'b0, magnitude});

endmodule
