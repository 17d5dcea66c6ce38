// Turns the TDC thermometer, done and the sampled up_hold into the signed mid-rise word.
module tdc_decode (
  input  logic [9:0]        therm,
  input  logic              done,
  input  logic              up_hold,    // PFD up with its fall stretched past done
  output logic [10:0]       position,   // one-hot m, arbiters that saw the start first
  output logic signed [4:0] word,       // half-steps, -9 to +11
  output logic              saturated   // m = 0, m = 10 or done low
);

  // A 3-input majority removes an isolated wrong bit, and m is then the first zero. One
  // wrong bit moves m by one step at most, and not at all when it lies two or more places
  // from the transition. The logic is short enough for the path from the TDC to the code.
  logic [9:0]  clean;
  logic [11:0] padded;

  assign padded = {1'b0, therm, 1'b1};

  for (genvar k = 0; k < 10; k++) begin : g_majority
    assign clean[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2])
                      | (padded[k] & padded[k+2]);
  end

  logic [10:0] below;   // every cleaned bit under k is one

  assign below[0] = 1'b1;
  for (genvar k = 1; k < 11; k++) begin : g_below
    assign below[k] = &clean[k-1:0];
  end

  for (genvar k = 0; k < 10; k++) begin : g_position
    assign position[k] = below[k] && !clean[k];
  end
  assign position[10] = below[10];

  // COUNT AND WORD
  logic [3:0] count;

  always_comb begin
    count = 4'd0;
    for (int k = 0; k < 11; k++) begin
      count = count | (position[k] ? 4'(k) : 4'd0);
    end
  end

  // A word captured with done low had no stop edge in time, so up_hold gives its sign.
  logic [4:0] mid_rise;   // 2m - 9 half-steps

  assign mid_rise  = {count, 1'b0} - 5'd9;
  assign word      = !done ? (up_hold ? 5'sd11 : -5'sd9) : $signed(mid_rise);
  assign saturated = !done || position[0] || position[10];

endmodule
