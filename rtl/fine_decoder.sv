// Splits the 9-bit fine code into the binary LSB lines and the MSB thermometer of the fine bank.
module fine_decoder (
  input  logic [8:0]  fine,
  output logic [19:0] fine_dec  // {t[14:0], f[4:0]}
);

  logic [3:0]  msb;
  logic [14:0] therm;

  assign msb = fine[8:5];

  for (genvar k = 0; k < 15; k++) begin : g_therm
    assign therm[k] = (msb > 4'(k));
  end

  assign fine_dec = {therm, fine[4:0]};

endmodule
