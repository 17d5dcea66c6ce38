// Loop controller of the PLL: sequence, calibrations, PI filter, drift tracking, monitor and registers.
module pll_ctrl #(
  parameter logic [9:0]  CtrlReset         = 10'd0,
  parameter logic [5:0]  CoarseReset       = 6'd32,
  parameter logic [20:0] IntegratorReset   = 21'h100000,   // 256.0 fine LSB
  parameter logic [12:0] RatioReset        = 13'd1096,     // 68.5 fine LSB per coarse unit
  parameter logic [7:0]  KpReset           = 8'd40,        // 5/8
  parameter logic [7:0]  KiReset           = 8'd40,        // 5/512
  parameter logic [5:0]  SatWeightReset    = 6'd21,
  parameter logic [5:0]  SatWeightAcqReset = 6'd42,
  parameter logic [7:0]  LockWindowReset   = 8'd64,
  parameter logic [3:0]  TailReset         = 4'd8,
  parameter logic [9:0]  IrqEnableReset    = 10'h00f
) (
  input  logic        clk_ctl,
  input  logic        clk_div,
  input  logic        rst_n,

  // TDC and swing detector
  input  logic [9:0]  tdc_therm,
  input  logic        tdc_done,
  input  logic        tdc_up,           // up_hold of the TDC line
  input  logic        swing_high,

  // DCO codes
  output logic [62:0] coarse_th,
  output logic [19:0] fine_dec,         // {t[14:0], f[4:0]}
  output logic [3:0]  tail_code,

  // Start-up controls
  output logic        bias_en,
  output logic        dco_en,
  output logic        tdc_en,
  output logic        div_rst,
  output logic        pfd_rst_n,

  // Flags
  output logic        lock,
  output logic        clk_good,
  output logic        irq,

  // APB
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  function automatic logic [62:0] coarse_lines(input logic [5:0] code);
    for (int k = 0; k < 63; k++) coarse_lines[k] = (code > 6'(k));
  endfunction

  function automatic logic [19:0] fine_lines(input logic [20:0] value);
    logic [8:0] code;
    code = (value >= 21'(511 << 12)) ? 9'd511 : 9'((22'(value) + 22'd2048) >> 12);
    for (int k = 0; k < 15; k++) fine_lines[5 + k] = (code[8:5] > 4'(k));
    fine_lines[4:0] = code[4:0];
  endfunction

  localparam logic [62:0] CoarseLinesReset = coarse_lines(CoarseReset);
  localparam logic [19:0] FineLinesReset   = fine_lines(IntegratorReset);

  // REGISTERS
  logic        pin, skip_wait, amp_bypass, band_bypass, ratio_bypass, gain_bypass, track_off;
  logic [1:0]  acq_mode;
  logic [5:0]  coarse_preset;
  logic [20:0] integrator_preset;
  logic [12:0] ratio_preset;
  logic [7:0]  kp_preset, ki_preset;
  logic [5:0]  sat_weight, sat_weight_acq;
  logic [7:0]  lock_window;
  logic [3:0]  tail_force;
  logic        restart, peak_clear;

  logic [3:0]  state;
  logic [5:0]  coarse, coarse_next;
  logic [8:0]  fine, fine_next;
  logic [12:0] ratio;
  logic [7:0]  kp, ki;
  logic [11:0] window_count;
  logic [4:0]  peak;
  logic        fail, freq_flag, headroom, track_limit, learn_reject, gain_reject;
  logic        amp_high_at_zero, amp_never_reached;
  logic        band_low, band_high;
  logic        lock_q, clk_good_q, ref_timeout;
  logic signed [4:0] word_q;

  pll_regs #(
    .CtrlReset         (CtrlReset),
    .CoarseReset       (CoarseReset),
    .IntegratorReset   (IntegratorReset),
    .RatioReset        (RatioReset),
    .KpReset           (KpReset),
    .KiReset           (KiReset),
    .SatWeightReset    (SatWeightReset),
    .SatWeightAcqReset (SatWeightAcqReset),
    .LockWindowReset   (LockWindowReset),
    .TailReset         (TailReset),
    .IrqEnableReset    (IrqEnableReset)
  ) u_pll_regs (
    .pclk              (pclk),
    .presetn           (presetn),
    .psel              (psel),
    .penable           (penable),
    .pwrite            (pwrite),
    .paddr             (paddr),
    .pwdata            (pwdata),
    .prdata            (prdata),
    .pready            (pready),
    .pslverr           (pslverr),
    .irq               (irq),
    .clk_ctl           (clk_ctl),
    .rst_n             (rst_n),
    .pin               (pin),
    .skip_wait         (skip_wait),
    .amp_bypass        (amp_bypass),
    .band_bypass       (band_bypass),
    .ratio_bypass      (ratio_bypass),
    .gain_bypass       (gain_bypass),
    .track_off         (track_off),
    .acq_mode          (acq_mode),
    .coarse_preset     (coarse_preset),
    .integrator_preset (integrator_preset),
    .ratio_preset      (ratio_preset),
    .kp_preset         (kp_preset),
    .ki_preset         (ki_preset),
    .sat_weight        (sat_weight),
    .sat_weight_acq    (sat_weight_acq),
    .lock_window       (lock_window),
    .tail_force        (tail_force),
    .restart           (restart),
    .peak_clear        (peak_clear),
    .lock              (lock_q),
    .clk_good          (clk_good_q),
    .ref_timeout       (ref_timeout),
    .state             (state),
    .coarse            (coarse),
    .fine              (fine),
    .word              (word_q),
    .ratio             (ratio),
    .kp                (kp),
    .ki                (ki),
    .tail              (tail_code),
    .window_count      (window_count),
    .peak              (peak),
    .fail              (fail),
    .freq_flag         (freq_flag),
    .headroom          (headroom || track_limit),
    .ratio_reject      (learn_reject),
    .gain_reject       (gain_reject),
    .amp_high_at_zero  (amp_high_at_zero),
    .amp_never_reached (amp_never_reached),
    .band_limit        (band_low || band_high)
  );

  // SEQUENCER
  logic       enable, lock_enable, lock_clear, monitor_arm, capture;
  logic       filter_update, filter_acquire, preset_load, preset_mid, gain_preset_load;
  logic       coarse_load, ratio_load;
  logic [5:0] coarse_value;
  logic       band_start, band_check, band_abort, band_done;
  logic       learn_start, learn_done, gain_start, gain_done;
  logic       calibration_abort, rail_enable, track_enable, rail_stuck, ref_lost;
  logic [5:0] band_coarse;
  logic [7:0] run;

  sequencer #(
    .TailReset (TailReset)
  ) u_sequencer (
    .clk               (clk_ctl),
    .rst_n             (rst_n),
    .skip_wait         (skip_wait),
    .amp_bypass        (amp_bypass),
    .band_bypass       (band_bypass),
    .ratio_bypass      (ratio_bypass),
    .gain_bypass       (gain_bypass),
    .track_off         (track_off),
    .acq_mode          (acq_mode),
    .pin               (pin),
    .tail_force        (tail_force),
    .coarse_preset     (coarse_preset),
    .lock_window       (lock_window),
    .restart           (restart),
    .swing_high        (swing_high),
    .ref_lost          (ref_lost),
    .lock              (lock_q),
    .run               (run),
    .band_done         (band_done),
    .band_coarse       (band_coarse),
    .learn_done        (learn_done),
    .gain_done         (gain_done),
    .rail_stuck        (rail_stuck),
    .enable            (enable),
    .div_rst           (div_rst),
    .pfd_rst_n         (pfd_rst_n),
    .tail_code         (tail_code),
    .capture           (capture),
    .filter_update     (filter_update),
    .filter_acquire    (filter_acquire),
    .preset_load       (preset_load),
    .preset_mid        (preset_mid),
    .gain_preset_load  (gain_preset_load),
    .coarse_load       (coarse_load),
    .coarse_value      (coarse_value),
    .ratio_load        (ratio_load),
    .band_start        (band_start),
    .band_check        (band_check),
    .band_abort        (band_abort),
    .learn_start       (learn_start),
    .gain_start        (gain_start),
    .calibration_abort (calibration_abort),
    .rail_enable       (rail_enable),
    .track_enable      (track_enable),
    .lock_enable       (lock_enable),
    .lock_clear        (lock_clear),
    .monitor_arm       (monitor_arm),
    .state             (state),
    .fail              (fail),
    .amp_high_at_zero  (amp_high_at_zero),
    .amp_never_reached (amp_never_reached)
  );

  // TDC WORD
  // The filter takes the word on the capture edge itself, so a phase error reaches the
  // DCO half a reference cycle after the edge that measured it. The other blocks take
  // the registered word one cycle later.
  logic [10:0]       position;
  logic signed [4:0] word;
  logic              saturated, word_valid;
  logic              saturated_q, word_valid_q;

  tdc_decode u_tdc_decode (
    .therm     (tdc_therm),
    .done      (tdc_done),
    .up_hold   (tdc_up),
    .position  (position),
    .word      (word),
    .saturated (saturated)
  );

  assign word_valid = capture && !ref_lost;

  // The TDC inputs are unknown while the analog side starts, so they are taken only
  // once the PFD has left reset.
  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      word_q       <= 5'sd0;
      saturated_q  <= 1'b0;
      word_valid_q <= 1'b0;
    end else begin
      word_valid_q <= word_valid;
      if (word_valid) begin
        word_q      <= word;
        saturated_q <= saturated;
      end
    end
  end

  // LOOP FILTER
  logic              open_loop, gain_load, cal_load;
  logic signed [4:0] open_offset;
  logic [7:0]        cal_kp, cal_ki;
  logic              offset_load;
  logic signed [13:0] offset;
  logic [20:0]       integrator;

  assign gain_load = gain_preset_load || cal_load;

  loop_filter #(
    .KpReset           (KpReset),
    .KiReset           (KiReset),
    .SatWeightReset    (SatWeightReset),
    .IntegratorReset   (IntegratorReset)
  ) u_loop_filter (
    .clk            (clk_ctl),
    .rst_n          (rst_n),
    .update         (filter_update && word_valid),
    .acquire        (filter_acquire),
    .position       (position),
    .done           (tdc_done),
    .up_hold        (tdc_up),
    .sat_weight     (sat_weight),
    .sat_weight_acq (sat_weight_acq),
    .preset_load    (preset_load),
    .preset_mid     (preset_mid),
    .preset         (integrator_preset),
    .gain_load      (gain_load),
    .kp_in          (gain_preset_load ? kp_preset : cal_kp),
    .ki_in          (gain_preset_load ? ki_preset : cal_ki),
    .offset_load    (offset_load),
    .offset         (offset),
    .open_loop      (open_loop),
    .open_offset    (open_offset),
    .fine           (fine),
    .fine_next      (fine_next),
    .integrator     (integrator),
    .kp             (kp),
    .ki             (ki)
  );

  // LOCK DETECTOR
  // A reference timeout clears lock at once, while clk_ctl is stopped. The release can
  // fall anywhere against clk_ctl, but the sequencer holds the words invalid until
  // ref_lost has cleared, so every flop of the detector stays at its reset value.
  logic lock_rst_n;

  assign lock_rst_n = rst_n && !ref_timeout;

  lock_detector u_lock_detector (
    .clk       (clk_ctl),
    .rst_n     (lock_rst_n),
    .valid     (word_valid_q),
    .word      (word_q),
    .saturated (saturated_q),
    .window    (lock_window),
    .enable    (lock_enable),
    .clear     (lock_clear),
    .lock      (lock_q),
    .run       (run)
  );

  // CALIBRATIONS
  logic [11:0] div_count;

  band_search u_band_search (
    .clk       (clk_ctl),
    .rst_n     (rst_n),
    .start     (band_start),
    .check     (band_check),
    .abort     (band_abort),
    .div_count (div_count),
    .coarse    (band_coarse),
    .done      (band_done),
    .edge_low  (band_low),
    .edge_high (band_high)
  );

  gain_cal u_gain_cal (
    .clk         (clk_ctl),
    .rst_n       (rst_n),
    .start       (gain_start),
    .abort       (calibration_abort),
    .word        (word_q),
    .open_loop   (open_loop),
    .open_offset (open_offset),
    .done        (gain_done),
    .reject      (gain_reject),
    .gain_load   (cal_load),
    .kp          (cal_kp),
    .ki          (cal_ki)
  );

  drift_tracker #(
    .CoarseReset (CoarseReset)
  ) u_drift_tracker (
    .clk          (clk_ctl),
    .rst_n        (rst_n),
    .coarse_load  (coarse_load),
    .coarse_in    (coarse_value),
    .ratio_load   (ratio_load),
    .ratio_in     (ratio_preset),
    .learn_start  (learn_start),
    .abort        (calibration_abort),
    .rail_enable  (rail_enable),
    .track_enable (track_enable),
    .integrator   (integrator),
    .fine         (fine),
    .coarse       (coarse),
    .coarse_next  (coarse_next),
    .offset_load  (offset_load),
    .offset       (offset),
    .ratio        (ratio),
    .learn_done   (learn_done),
    .learn_reject (learn_reject),
    .rail_stuck   (rail_stuck),
    .track_limit  (track_limit)
  );

  // CLOCK MONITOR
  clock_monitor u_clock_monitor (
    .clk_ctl      (clk_ctl),
    .clk_div      (clk_div),
    .rst_n        (rst_n),
    .clear_n      (lock_rst_n),
    .arm          (monitor_arm),
    .word_valid   (word_valid_q),
    .word         (word_q),
    .peak_clear   (peak_clear),
    .fine         (fine),
    .div_count    (div_count),
    .ref_timeout  (ref_timeout),
    .ref_lost     (ref_lost),
    .freq_flag    (freq_flag),
    .clk_good     (clk_good_q),
    .window_count (window_count),
    .peak         (peak),
    .headroom     (headroom)
  );

  // DCO CODES
  // The bank lines are registered from the decoded next codes, so they switch together
  // on the clock edge and never glitch through the decoders.
  logic [62:0] coarse_th_q, coarse_th_d;
  logic [19:0] fine_dec_q, fine_dec_d;

  coarse_decoder u_coarse_decoder (
    .coarse    (coarse_next),
    .coarse_th (coarse_th_d)
  );

  fine_decoder u_fine_decoder (
    .fine     (fine_next),
    .fine_dec (fine_dec_d)
  );

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      coarse_th_q <= CoarseLinesReset;
      fine_dec_q  <= FineLinesReset;
    end else begin
      coarse_th_q <= coarse_th_d;
      fine_dec_q  <= fine_dec_d;
    end
  end

  // OUTPUTS
  assign coarse_th = coarse_th_q;
  assign fine_dec  = fine_dec_q;
  assign bias_en   = enable;
  assign dco_en    = enable;
  assign tdc_en    = enable;
  assign lock      = lock_q;
  assign clk_good  = clk_good_q;

endmodule
