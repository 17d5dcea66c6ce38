// Expands the 6-bit coarse code into the thermometer lines of the coarse bank.
module coarse_decoder (
  input  logic [5:0]  coarse,
  output logic [62:0] coarse_th
);

  for (genvar k = 0; k < 63; k++) begin : g_therm
    assign coarse_th[k] = (coarse > 6'(k));
  end

endmodule
