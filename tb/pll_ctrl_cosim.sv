`timescale 1ns/1ps
// Wraps pll_ctrl for ngspice d_cosim, with one input vector and the presets as parameters.

// D_COSIM BIT MAP
// The d_cosim instance lists its inputs and outputs in the order below. The
// shim gives the first listed bit of a vector to its MSB. The outputs are split
// into four vectors because the Icarus shim carries at most 32 bits a port.
//
// | position | vector bit           | signal          |
// |----------|----------------------|-----------------|
// | in 0     | in_vec[13]           | clk_ctl         |
// | in 1     | in_vec[12]           | rst_n           |
// | in 2..11 | in_vec[11:2]         | tdc_therm[0..9] |
// | in 12    | in_vec[1]            | tdc_lead        |
// | in 13    | in_vec[0]            | tdc_done        |
// | out 0..31   | coarse_low[31:0]  | coarse_th[0..31]  (c0..c31) |
// | out 32..62  | coarse_high[30:0] | coarse_th[32..62] (c32..c62) |
// | out 63..67  | fine_vec[19:15]   | fine_dec[0..4]    (f0..f4) |
// | out 68..82  | fine_vec[14:0]    | fine_dec[5..19]   (t0..t14) |
// | out 83      | status_vec[20]    | bias_en         |
// | out 84      | status_vec[19]    | dco_en          |
// | out 85      | status_vec[18]    | tdc_en          |
// | out 86      | status_vec[17]    | div_rst         |
// | out 87      | status_vec[16]    | pfd_rst_n       |
// | out 88      | status_vec[15]    | lock            |
// | out 89..97  | status_vec[14:6]  | fine[0..8]      |
// | out 98..103 | status_vec[5:0]   | word[0..5]      |
//
// Integrator presets are in fine LSB with 12 fraction bits (240.5 is 985088).
// SecondCycle counts clk_ctl rising edges from 1 at the first edge after reset.
// From that edge on, IntegratorSecond replaces Integrator. With LoopEn = 0 the
// fine code then moves to the second preset on the same edge. SecondCycle = 0
// keeps the first preset.
module pll_ctrl_cosim #(
  parameter int unsigned Coarse           = 35,
  parameter int unsigned Integrator       = 240 * 4096,
  parameter int unsigned IntegratorSecond = 240 * 4096,
  parameter int unsigned SecondCycle      = 0,
  parameter int unsigned LockWindow       = 64,
  parameter int unsigned LoopEn           = 1,
  parameter int unsigned StartCycles      = 2,
  parameter int unsigned HoldPresets      = 0
) (
  input  logic [13:0] in_vec,
  output logic [31:0] coarse_low,
  output logic [30:0] coarse_high,
  output logic [19:0] fine_vec,
  output logic [20:0] status_vec
);

  // INPUTS
  logic       clk_ctl, rst_n, tdc_lead, tdc_done;
  logic [9:0] tdc_therm;

  assign clk_ctl  = in_vec[13];
  assign rst_n    = in_vec[12];
  assign tdc_lead = in_vec[1];
  assign tdc_done = in_vec[0];

  for (genvar k = 0; k < 10; k++) begin : g_therm
    assign tdc_therm[k] = in_vec[11 - k];
  end

  // PRESET SWITCH
  logic [15:0] edge_count_q;
  logic        second_active;

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      edge_count_q <= 16'd0;
    end else if (edge_count_q != 16'hffff) begin
      edge_count_q <= edge_count_q + 16'd1;
    end
  end

  assign second_active = (SecondCycle != 0) && ({16'd0, edge_count_q} + 32'd1 >= SecondCycle);

  logic [20:0] cfg_integrator;

  assign cfg_integrator = second_active ? 21'(IntegratorSecond) : 21'(Integrator);

  // CONTROLLER
  logic [62:0] coarse_th;
  logic [19:0] fine_dec;
  logic        bias_en, dco_en, tdc_en, div_rst, pfd_rst_n, lock;
  logic [8:0]  fine;
  logic [5:0]  word;

  pll_ctrl u_pll_ctrl (
    .clk_ctl          (clk_ctl),
    .rst_n            (rst_n),
    .tdc_therm        (tdc_therm),
    .tdc_lead         (tdc_lead),
    .tdc_done         (tdc_done),
    .coarse_th        (coarse_th),
    .fine_dec         (fine_dec),
    .bias_en          (bias_en),
    .dco_en           (dco_en),
    .tdc_en           (tdc_en),
    .div_rst          (div_rst),
    .pfd_rst_n        (pfd_rst_n),
    .lock             (lock),
    .fine             (fine),
    .word             (word),
    .cfg_coarse       (6'(Coarse)),
    .cfg_integrator   (cfg_integrator),
    .cfg_lock_window  (8'(LockWindow)),
    .cfg_loop_en      (LoopEn != 0),
    .cfg_start_cycles (4'(StartCycles))
  );

  // PRESET HOLD
  logic [62:0] preset_coarse_th, coarse_th_out;
  logic [19:0] preset_fine_dec, fine_dec_out;
  logic        holding;

  coarse_decoder u_preset_coarse (
    .coarse    (6'(Coarse)),
    .coarse_th (preset_coarse_th)
  );

  fine_decoder u_preset_fine (
    .fine     (9'(Integrator >> 12)),
    .fine_dec (preset_fine_dec)
  );

  assign holding       = (HoldPresets != 0) && (edge_count_q == 16'd0);
  assign coarse_th_out = holding ? preset_coarse_th : coarse_th;
  assign fine_dec_out  = holding ? preset_fine_dec : fine_dec;

  // OUTPUTS
  for (genvar k = 0; k < 32; k++) begin : g_coarse_low
    assign coarse_low[31 - k] = coarse_th_out[k];
  end

  for (genvar k = 0; k < 31; k++) begin : g_coarse_high
    assign coarse_high[30 - k] = coarse_th_out[32 + k];
  end

  for (genvar k = 0; k < 20; k++) begin : g_fine
    assign fine_vec[19 - k] = fine_dec_out[k];
  end

  logic [20:0] status;

  assign status = {word, fine, lock, pfd_rst_n, div_rst, tdc_en | holding, dco_en | holding,
                   bias_en | holding};

  for (genvar k = 0; k < 21; k++) begin : g_status
    assign status_vec[20 - k] = status[k];
  end

endmodule
