`timescale 1ns/1ps
// Wraps pll_ctrl for ngspice d_cosim, with one input vector and the register settings as parameters.

// D_COSIM BIT MAP
// The d_cosim instance lists its inputs and outputs in the order below. The shim gives
// the first listed bit of a vector to its MSB, and carries at most 32 bits a port, so
// the outputs are four vectors.
//
// | position    | vector bit         | signal                      |
// |-------------|--------------------|-----------------------------|
// | in 0        | in_vec[15]         | clk_ctl                     |
// | in 1        | in_vec[14]         | clk_div                     |
// | in 2        | in_vec[13]         | rst_n                       |
// | in 3..12    | in_vec[12:3]       | tdc_therm[0..9] (q0..q9)    |
// | in 13       | in_vec[2]          | tdc_done                    |
// | in 14       | in_vec[1]          | up_hold (into tdc_up)       |
// | in 15       | in_vec[0]          | swing_high                  |
// | out 0..31   | coarse_low[31:0]   | coarse_th[0..31] (c0..c31)  |
// | out 32..62  | coarse_high[30:0]  | coarse_th[32..62] (c32..c62)|
// | out 63..67  | fine_vec[19:15]    | fine_dec[0..4] (f0..f4)     |
// | out 68..82  | fine_vec[14:0]     | fine_dec[5..19] (t0..t14)   |
// | out 83      | status_vec[29]     | bias_en                     |
// | out 84      | status_vec[28]     | dco_en                      |
// | out 85      | status_vec[27]     | tdc_en                      |
// | out 86      | status_vec[26]     | div_rst                     |
// | out 87      | status_vec[25]     | pfd_rst_n                   |
// | out 88      | status_vec[24]     | lock                        |
// | out 89      | status_vec[23]     | clk_good                    |
// | out 90      | status_vec[22]     | irq                         |
// | out 91..94  | status_vec[21:18]  | tail_code[0..3] (a0..a3)    |
// | out 95..103 | status_vec[17:9]   | fine code [0..8], debug     |
// | out 104..108| status_vec[8:4]    | word [0..4], debug          |
// | out 109..112| status_vec[3:0]    | sequencer state [0..3]      |
//
// The register block runs on clk_ctl here, with presetn tied to rst_n, and no bus cycle
// is needed: every setting is a reset value. Integrator presets are in fine LSB with 12
// fraction bits (240.5 is 985088), and Ratio in fine LSB with 4 fraction bits (68.5 is
// 1096). One register write can be scheduled: WriteData goes to WriteAddr on the bus
// cycle that starts at clk_ctl rising edge WriteCycle, counted from 1 after reset.
module pll_ctrl_cosim #(
  parameter int unsigned SkipWait     = 0,
  parameter int unsigned AmpBypass    = 0,
  parameter int unsigned BandBypass   = 0,
  parameter int unsigned RatioBypass  = 0,
  parameter int unsigned GainBypass   = 0,
  parameter int unsigned TrackOff     = 0,
  parameter int unsigned AcqMode      = 0,       // 0 until ratio learning ends, 1 never, 2 always
  parameter int unsigned Pin          = 0,
  parameter int unsigned Coarse       = 32,
  parameter int unsigned Integrator   = 256 * 4096,
  parameter int unsigned Ratio        = 1096,
  parameter int unsigned Kp           = 40,
  parameter int unsigned Ki           = 40,
  parameter int unsigned SatWeight    = 21,
  parameter int unsigned SatWeightAcq = 42,
  parameter int unsigned LockWindow   = 64,
  parameter int unsigned Tail         = 8,
  parameter int unsigned WriteCycle   = 0,       // 0: no write
  parameter int unsigned WriteAddr    = 0,
  parameter int unsigned WriteData    = 0
) (
  input  logic [15:0] in_vec,
  output logic [31:0] coarse_low,
  output logic [30:0] coarse_high,
  output logic [19:0] fine_vec,
  output logic [29:0] status_vec
);

  localparam logic [9:0] Ctrl = {2'(AcqMode), 1'(TrackOff), 1'(GainBypass), 1'(RatioBypass),
                                 1'(BandBypass), 1'(AmpBypass), 1'(SkipWait), 1'(Pin), 1'b0};

  // INPUTS
  logic       clk_ctl, clk_div, rst_n, tdc_done, up_hold, swing_high;
  logic [9:0] tdc_therm;

  assign clk_ctl    = in_vec[15];
  assign clk_div    = in_vec[14];
  assign rst_n      = in_vec[13];
  assign tdc_done   = in_vec[2];
  assign up_hold    = in_vec[1];
  assign swing_high = in_vec[0];

  for (genvar k = 0; k < 10; k++) begin : g_therm
    assign tdc_therm[k] = in_vec[12 - k];
  end

  // SCHEDULED WRITE
  logic [15:0] edge_count_q;
  logic        psel_q, penable_q;

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      edge_count_q <= 16'd0;
      psel_q       <= 1'b0;
      penable_q    <= 1'b0;
    end else begin
      if (edge_count_q != 16'hffff) edge_count_q <= edge_count_q + 16'd1;
      psel_q    <= (WriteCycle != 0) && ({16'd0, edge_count_q} + 32'd1 == WriteCycle
                                          || (psel_q && !penable_q));
      penable_q <= psel_q && !penable_q;
    end
  end

  // CONTROLLER
  logic [62:0] coarse_th;
  logic [19:0] fine_dec;
  logic [3:0]  tail_code;
  logic        bias_en, dco_en, tdc_en, div_rst, pfd_rst_n, lock, clk_good, irq;
  logic [31:0] prdata;
  logic        pready, pslverr;

  pll_ctrl #(
    .CtrlReset         (Ctrl),
    .CoarseReset       (6'(Coarse)),
    .IntegratorReset   (21'(Integrator)),
    .RatioReset        (13'(Ratio)),
    .KpReset           (8'(Kp)),
    .KiReset           (8'(Ki)),
    .SatWeightReset    (6'(SatWeight)),
    .SatWeightAcqReset (6'(SatWeightAcq)),
    .LockWindowReset   (8'(LockWindow)),
    .TailReset         (4'(Tail))
  ) u_pll_ctrl (
    .clk_ctl    (clk_ctl),
    .clk_div    (clk_div),
    .rst_n      (rst_n),
    .tdc_therm  (tdc_therm),
    .tdc_done   (tdc_done),
    .tdc_up     (up_hold),
    .swing_high (swing_high),
    .coarse_th  (coarse_th),
    .fine_dec   (fine_dec),
    .tail_code  (tail_code),
    .bias_en    (bias_en),
    .dco_en     (dco_en),
    .tdc_en     (tdc_en),
    .div_rst    (div_rst),
    .pfd_rst_n  (pfd_rst_n),
    .lock       (lock),
    .clk_good   (clk_good),
    .irq        (irq),
    .pclk       (clk_ctl),
    .presetn    (rst_n),
    .psel       (psel_q),
    .penable    (penable_q),
    .pwrite     (1'b1),
    .paddr      (8'(WriteAddr)),
    .pwdata     (32'(WriteData)),
    .prdata     (prdata),
    .pready     (pready),
    .pslverr    (pslverr)
  );

  // OUTPUTS
  logic [29:0] status;

  assign status = {u_pll_ctrl.state, u_pll_ctrl.word_q, u_pll_ctrl.fine, tail_code,
                   irq, clk_good, lock, pfd_rst_n, div_rst, tdc_en, dco_en, bias_en};

  for (genvar k = 0; k < 32; k++) begin : g_coarse_low
    assign coarse_low[31 - k] = coarse_th[k];
  end

  for (genvar k = 0; k < 31; k++) begin : g_coarse_high
    assign coarse_high[30 - k] = coarse_th[32 + k];
  end

  for (genvar k = 0; k < 20; k++) begin : g_fine
    assign fine_vec[19 - k] = fine_dec[k];
  end

  for (genvar k = 0; k < 30; k++) begin : g_status
    assign status_vec[29 - k] = status[k];
  end

endmodule
