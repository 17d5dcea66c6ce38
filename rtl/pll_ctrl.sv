// Loop controller of the PLL: start-up, TDC word, PI filter, DCO codes and lock flag.
module pll_ctrl (
  input  logic        clk_ctl,
  input  logic        rst_n,

  // TDC
  input  logic [9:0]  tdc_therm,
  input  logic        tdc_lead,
  input  logic        tdc_done,

  // DCO codes
  output logic [62:0] coarse_th,
  output logic [19:0] fine_dec,         // {t[14:0], f[4:0]}

  // Start-up controls
  output logic        bias_en,
  output logic        dco_en,
  output logic        tdc_en,
  output logic        div_rst,
  output logic        pfd_rst_n,

  // Status and debug
  output logic        lock,
  output logic [8:0]  fine,
  output logic [5:0]  word,

  // Presets
  input  logic [5:0]  cfg_coarse,
  input  logic [20:0] cfg_integrator,   // fine LSB, 12 fraction bits
  input  logic [7:0]  cfg_lock_window,
  input  logic        cfg_loop_en,
  input  logic [3:0]  cfg_start_cycles
);

  typedef enum logic [1:0] {
    StOff,
    StStart,
    StRun
  } state_e;

  // START-UP SEQUENCE
  state_e     state_q, state_d;
  logic [3:0] start_count_q, start_count_d;
  logic       enable_q, enable_d;
  logic       div_rst_q, div_rst_d;
  logic       pfd_rst_n_q, pfd_rst_n_d;

  always_comb begin
    state_d       = state_q;
    start_count_d = start_count_q;
    enable_d      = enable_q;
    div_rst_d     = div_rst_q;
    pfd_rst_n_d   = pfd_rst_n_q;

    case (state_q)
      StOff: begin
        enable_d      = 1'b1;
        start_count_d = 4'd1;
        if (cfg_start_cycles == 4'd0) begin
          div_rst_d   = 1'b0;
          pfd_rst_n_d = 1'b1;
          state_d     = StRun;
        end else begin
          state_d = StStart;
        end
      end
      StStart: begin
        // Release on a clk_ctl edge, 5 ns after a reference edge. The divider
        // chain gives its first divided edge 16 DCO cycles (5 ns) later, on
        // the next reference edge, so the PFD starts with both edges in one cycle.
        if (start_count_q >= cfg_start_cycles) begin
          div_rst_d   = 1'b0;
          pfd_rst_n_d = 1'b1;
          state_d     = StRun;
        end else begin
          start_count_d = start_count_q + 4'd1;
        end
      end
      StRun: ;
      default: state_d = StOff;
    endcase
  end

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= StOff;
      start_count_q <= 4'd0;
      enable_q      <= 1'b0;
      div_rst_q     <= 1'b1;
      pfd_rst_n_q   <= 1'b0;
    end else begin
      state_q       <= state_d;
      start_count_q <= start_count_d;
      enable_q      <= enable_d;
      div_rst_q     <= div_rst_d;
      pfd_rst_n_q   <= pfd_rst_n_d;
    end
  end

  logic running;

  assign running = (state_q == StRun);

  // TDC WORD
  logic signed [5:0] tdc_word;
  logic [5:0]        word_q;

  tdc_decode u_tdc_decode (
    .therm (tdc_therm),
    .lead  (tdc_lead),
    .done  (tdc_done),
    .word  (tdc_word)
  );

  // The TDC is held during start-up, so its word is captured only once running.
  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      word_q <= 6'd0;
    end else if (running) begin
      word_q <= tdc_word;
    end
  end

  // LOOP FILTER
  logic [8:0] fine_q, fine_d;

  loop_filter u_loop_filter (
    .clk         (clk_ctl),
    .rst_n       (rst_n),
    .enable      (cfg_loop_en),
    .update      (running),
    .hold        (1'b0),
    .acquire     (1'b0),
    .preset_load (state_q == StOff),
    .preset      (cfg_integrator),
    .gain_load   (1'b0),
    .kp_in       (8'd0),
    .ki_in       (8'd0),
    .word        (tdc_word),
    .fine        (fine_q),
    .fine_next   (fine_d),
    .integrator  (),
    .kp          (),
    .ki          ()
  );

  // LOCK DETECTOR
  logic lock_q;

  lock_detector u_lock_detector (
    .clk    (clk_ctl),
    .rst_n  (rst_n),
    .valid  (running),
    .word   (tdc_word),
    .window (cfg_lock_window),
    .lock   (lock_q)
  );

  // DCO CODES
  // The bank lines are registered from the decoded next codes, so they switch
  // together on the clock edge and never glitch through the decoders.
  logic [5:0]  coarse_q, coarse_d;
  logic [62:0] coarse_th_q, coarse_th_d;
  logic [19:0] fine_dec_q, fine_dec_d;

  assign coarse_d = (state_q == StOff) ? cfg_coarse : coarse_q;

  coarse_decoder u_coarse_decoder (
    .coarse    (coarse_d),
    .coarse_th (coarse_th_d)
  );

  fine_decoder u_fine_decoder (
    .fine     (fine_d),
    .fine_dec (fine_dec_d)
  );

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      coarse_q    <= 6'd0;
      coarse_th_q <= '0;
      fine_dec_q  <= '0;
    end else begin
      coarse_q    <= coarse_d;
      coarse_th_q <= coarse_th_d;
      fine_dec_q  <= fine_dec_d;
    end
  end

  // OUTPUTS
  assign coarse_th = coarse_th_q;
  assign fine_dec  = fine_dec_q;
  assign bias_en   = enable_q;
  assign dco_en    = enable_q;
  assign tdc_en    = enable_q;
  assign div_rst   = div_rst_q;
  assign pfd_rst_n = pfd_rst_n_q;
  assign lock      = lock_q;
  assign fine      = fine_q;
  assign word      = word_q;

endmodule
