// Start-up, calibration and run sequence of the loop controller.
module sequencer #(
  parameter logic [3:0] TailReset = 4'd8
) (
  input  logic        clk,
  input  logic        rst_n,

  // Settings
  input  logic        skip_wait,
  input  logic        amp_bypass,
  input  logic        band_bypass,
  input  logic        ratio_bypass,
  input  logic        gain_bypass,
  input  logic        track_off,
  input  logic [1:0]  acq_mode,       // 0 until ratio learning ends, 1 never, 2 and 3 always
  input  logic        pin,
  input  logic [3:0]  tail_force,
  input  logic [5:0]  coarse_preset,
  input  logic [7:0]  lock_window,
  input  logic        restart,

  // Block status
  input  logic        swing_high,     // asynchronous
  input  logic        ref_lost,
  input  logic        lock,
  input  logic [7:0]  run,
  input  logic        band_done,
  input  logic [5:0]  band_coarse,
  input  logic        learn_done,
  input  logic        gain_done,
  input  logic        rail_stuck,

  // Start-up outputs
  output logic        enable,
  output logic        div_rst,
  output logic        pfd_rst_n,
  output logic [3:0]  tail_code,

  // Block controls
  output logic        capture,        // TDC words may be taken
  output logic        filter_update,
  output logic        filter_acquire,
  output logic        preset_load,
  output logic        preset_mid,     // load 256.0 instead of the preset register
  output logic        gain_preset_load,
  output logic        coarse_load,
  output logic [5:0]  coarse_value,
  output logic        ratio_load,
  output logic        band_start,
  output logic        band_check,
  output logic        band_abort,
  output logic        learn_start,
  output logic        gain_start,
  output logic        calibration_abort,
  output logic        rail_enable,
  output logic        track_enable,
  output logic        lock_enable,
  output logic        lock_clear,
  output logic        monitor_arm,

  // Status
  output logic [3:0]  state,
  output logic        fail,
  output logic        amp_high_at_zero,   // every trial high, code 0
  output logic        amp_never_reached   // no trial high, code 15
);

  typedef enum logic [3:0] {
    StOff      = 4'd0,
    StWait     = 4'd1,
    StAmp      = 4'd2,
    StBand     = 4'd3,
    StRestart  = 4'd4,
    StAcquire  = 4'd5,
    StLearn    = 4'd6,
    StWaitLock = 4'd7,
    StGainCal  = 4'd8,
    StTrack    = 4'd9,
    StPinned   = 4'd10,
    StRefLost  = 4'd11,
    StFail     = 4'd12,
    StCheck    = 4'd13
  } state_e;

  localparam logic [11:0] WaitCycles     = 12'd100;
  localparam logic [11:0] TrialCycles    = 12'd8;
  localparam logic [11:0] DiscardWords   = 12'd2;
  localparam logic [11:0] AcquireLimit   = 12'd4095;
  localparam logic [7:0]  SettleWords    = 8'd16;
  localparam logic [3:0]  TailFull       = 4'd15;
  localparam logic [3:0]  TailFirstTrial = 4'd8;

  state_e      state_q, state_d;
  logic [11:0] count_q, count_d;
  logic        enable_q, enable_d;
  logic        div_rst_q, div_rst_d;
  logic        pfd_rst_n_q, pfd_rst_n_d;
  logic [3:0]  tail_q, tail_d;
  logic [3:0]  amp_result_q, amp_result_d;
  logic [1:0]  amp_bit_q, amp_bit_d;
  logic        amp_zero_q, amp_zero_d;           // code 0 on trial after four high trials
  logic        high_at_zero_q, high_at_zero_d;
  logic        never_reached_q, never_reached_d;
  logic        ratio_known_q, ratio_known_d;
  logic        gain_done_q, gain_done_d;
  logic        searched_q, searched_d;
  logic        armed_q, armed_d;
  logic        div_held_q;                     // the last edge held the divider in reset
  logic        drop_word_q, drop_word_d;       // first word after a divider restart

  // SWING DETECTOR
  logic swing_sync;

  pll_sync u_swing_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (swing_high),
    .q     (swing_sync)
  );

  logic [3:0] amp_trial_bit, amp_kept;

  assign amp_trial_bit = 4'd1 << amp_bit_q;
  assign amp_kept      = swing_sync ? amp_result_q : (amp_result_q | amp_trial_bit);

  // SETTLING
  logic [7:0] settle_words;
  logic       running, closed;

  assign settle_words = (lock_window < SettleWords) ? lock_window : SettleWords;
  assign running      = (state_q == StAcquire) || (state_q == StLearn) || (state_q == StWaitLock)
                        || (state_q == StGainCal) || (state_q == StTrack);
  assign closed       = running || (state_q == StPinned);

  // NEXT STATE
  logic wait_over, amp_over;

  always_comb begin
    state_d         = state_q;
    count_d         = count_q;
    enable_d        = enable_q;
    div_rst_d       = div_rst_q;
    pfd_rst_n_d     = pfd_rst_n_q;
    tail_d          = tail_q;
    amp_result_d    = amp_result_q;
    amp_bit_d       = amp_bit_q;
    amp_zero_d      = amp_zero_q;
    high_at_zero_d  = high_at_zero_q;
    never_reached_d = never_reached_q;
    ratio_known_d   = ratio_known_q;
    gain_done_d     = gain_done_q;
    searched_d      = searched_q;
    armed_d         = armed_q;

    wait_over         = 1'b0;
    amp_over          = 1'b0;
    preset_load       = 1'b0;
    preset_mid        = 1'b0;
    gain_preset_load  = 1'b0;
    coarse_load       = 1'b0;
    coarse_value      = coarse_preset;
    ratio_load        = 1'b0;
    band_start        = 1'b0;
    band_check        = 1'b0;
    band_abort        = 1'b0;
    learn_start       = 1'b0;
    gain_start        = 1'b0;
    calibration_abort = 1'b0;
    lock_clear        = 1'b0;

    unique case (state_q)
      // Settings and presets are taken on the first edge after reset or a restart.
      StOff: begin
        enable_d         = 1'b1;
        gain_preset_load = 1'b1;
        coarse_load      = 1'b1;
        preset_load      = 1'b1;
        ratio_load       = 1'b1;
        ratio_known_d    = ratio_bypass;
        gain_done_d      = gain_bypass;
        searched_d       = band_bypass;
        high_at_zero_d   = 1'b0;
        never_reached_d  = 1'b0;
        count_d          = 12'd0;
        tail_d           = amp_bypass ? tail_force : TailFull;
        state_d          = StWait;
        wait_over        = skip_wait;
      end

      StWait: begin
        count_d   = count_q + 12'd1;
        wait_over = (count_q == WaitCycles - 12'd1);
      end

      // The band search runs with the full tail, or with the forced code when the amplitude
      // search is bypassed.
      StBand: begin
        coarse_load  = 1'b1;
        coarse_value = band_coarse;
        preset_load  = 1'b1;
        preset_mid   = 1'b1;
        if (ref_lost) begin
          state_d    = StRefLost;
          band_abort = 1'b1;
          count_d    = 12'd0;
        end else if (band_done && !amp_bypass) begin
          state_d = StAmp;
          tail_d  = TailFirstTrial;
          count_d = 12'd0;
        end else if (band_done) begin
          searched_d = 1'b1;
          state_d    = StRestart;
          div_rst_d  = 1'b1;
        end
      end

      // Successive approximation of the tail code, MSB first, at the band found and fine
      // code 256. A trial bit stays when the swing is still below the threshold. When
      // every trial was high, code 0 is tried as well, so that the result is the first
      // code whose swing reaches the threshold.
      StAmp: begin
        if (!band_bypass) begin
          coarse_load  = 1'b1;
          coarse_value = band_coarse;
          preset_load  = 1'b1;
          preset_mid   = 1'b1;
        end
        count_d = count_q + 12'd1;
        if (!band_bypass && ref_lost) begin
          state_d      = StRefLost;
          band_abort   = 1'b1;
          count_d      = 12'd0;
          amp_result_d = 4'd0;
          amp_bit_d    = 2'd3;
          amp_zero_d   = 1'b0;
        end else if (count_q == TrialCycles - 12'd1) begin
          count_d      = 12'd0;
          amp_result_d = amp_kept;
          if (amp_zero_q) begin
            tail_d         = swing_sync ? 4'd0 : 4'd1;
            high_at_zero_d = swing_sync;
            amp_over       = 1'b1;
          end else if (amp_bit_q != 2'd0) begin
            amp_bit_d = amp_bit_q - 2'd1;
            tail_d    = amp_kept | (amp_trial_bit >> 1);
          end else if (amp_kept == 4'd0) begin
            amp_zero_d = 1'b1;
            tail_d     = 4'd0;
          end else begin
            tail_d          = (amp_kept == 4'd15) ? 4'd15 : amp_kept + 4'd1;
            never_reached_d = (amp_kept == 4'd15);
            amp_over        = 1'b1;
          end
        end
      end

      // One more count at the band found, with the searched tail code in place.
      StCheck: begin
        coarse_load  = 1'b1;
        coarse_value = band_coarse;
        preset_load  = 1'b1;
        preset_mid   = 1'b1;
        if (ref_lost) begin
          state_d    = StRefLost;
          band_abort = 1'b1;
          count_d    = 12'd0;
        end else if (band_done) begin
          searched_d = 1'b1;
          state_d    = StRestart;
          div_rst_d  = 1'b1;
        end
      end

      // The divider and the PFD leave reset together on this edge, 5 ns after a reference
      // edge, so both first edges belong to the next reference cycle.
      StRestart: begin
        state_d     = StAcquire;
        count_d     = 12'd0;
        div_rst_d   = 1'b0;
        pfd_rst_n_d = 1'b1;
      end

      StAcquire: begin
        count_d = count_q + 12'd1;
        if (ratio_known_q && lock) begin
          if (gain_done_q) begin
            state_d = StTrack;
          end else begin
            state_d = StGainCal;
          end
          armed_d = gain_done_q;
          count_d = 12'd0;
        end else if (!ratio_known_q && run >= settle_words) begin
          state_d = StLearn;
          count_d = 12'd0;
        end else if (rail_stuck || count_q == AcquireLimit) begin
          state_d = StFail;
        end
      end

      StLearn: begin
        if (learn_done) begin
          ratio_known_d = 1'b1;
          state_d       = StWaitLock;
          count_d       = 12'd0;
        end
      end

      StWaitLock: begin
        count_d = count_q + 12'd1;
        if (lock) begin
          if (gain_done_q) begin
            state_d = StTrack;
          end else begin
            state_d = StGainCal;
          end
          armed_d = gain_done_q;
        end else if (count_q == AcquireLimit) begin
          state_d = StFail;
        end
      end

      StGainCal: begin
        if (!lock) begin
          state_d           = StAcquire;
          calibration_abort = 1'b1;
          count_d           = 12'd0;
        end else if (gain_done) begin
          gain_done_d = 1'b1;
          state_d     = StTrack;
          armed_d     = 1'b1;
        end
      end

      StTrack: begin
        if (!lock) begin
          state_d = StAcquire;
          armed_d = 1'b0;
          count_d = 12'd0;
        end
      end

      StPinned: begin
        preset_load = 1'b1;
        if (!pin) begin
          state_d    = StAcquire;
          armed_d    = 1'b0;
          lock_clear = 1'b1;
          count_d    = 12'd0;
        end
      end

      // Words are dropped while the reference is away and for two cycles after it returns.
      // The divider keeps running, because the timeout can only clear on divided edges.
      // A loss before the check count has ended starts the band search again, with the
      // full tail.
      StRefLost: begin
        if (ref_lost) begin
          count_d = 12'd0;
        end else begin
          count_d = count_q + 12'd1;
          if (count_q == DiscardWords - 12'd1) begin
            count_d = 12'd0;
            if (searched_q) begin
              state_d   = StRestart;
              div_rst_d = 1'b1;
            end else begin
              state_d    = StBand;
              band_start = 1'b1;
              tail_d     = amp_bypass ? tail_q : TailFull;
            end
          end
        end
      end

      StFail: ;

      default: state_d = StFail;
    endcase

    // END OF THE WAIT
    if (wait_over) begin
      count_d = 12'd0;
      if (!band_bypass) begin
        state_d    = StBand;
        band_start = 1'b1;
        div_rst_d  = 1'b0;
      end else if (!amp_bypass) begin
        state_d = StAmp;
        tail_d  = TailFirstTrial;
      end else begin
        state_d     = StAcquire;
        div_rst_d   = 1'b0;
        pfd_rst_n_d = 1'b1;
      end
    end

    // END OF THE AMPLITUDE SEARCH
    // Without the band search the divider is still held, and it is released with the PFD.
    if (amp_over) begin
      amp_result_d = 4'd0;
      amp_bit_d    = 2'd3;
      amp_zero_d   = 1'b0;
      if (band_bypass) begin
        state_d     = StAcquire;
        div_rst_d   = 1'b0;
        pfd_rst_n_d = 1'b1;
      end else begin
        state_d    = StCheck;
        band_check = 1'b1;
      end
    end

    // A lost reference, a pinned fine code and a restart take over from any state.
    if (ref_lost && closed) begin
      state_d           = StRefLost;
      calibration_abort = 1'b1;
      armed_d           = 1'b0;
      pfd_rst_n_d       = 1'b0;
      count_d           = 12'd0;
    end else if (pin && running) begin
      state_d           = StPinned;
      calibration_abort = 1'b1;
    end

    // A pinned fine code holds from the first edge that sees the pin.
    if (pin && closed) begin
      preset_load = 1'b1;
    end

    if (state_d == StLearn && state_q != StLearn) begin
      learn_start = 1'b1;
    end
    if (state_d == StGainCal && state_q != StGainCal) begin
      gain_start = 1'b1;
    end
    if (state_d != state_q && (state_d == StAcquire || state_d == StRefLost || state_d == StFail)) begin
      lock_clear = 1'b1;
      armed_d    = 1'b0;
    end

    if (restart) begin
      state_d           = StOff;
      div_rst_d         = 1'b1;
      pfd_rst_n_d       = 1'b0;
      armed_d           = 1'b0;
      band_abort        = 1'b1;
      calibration_abort = 1'b1;
      lock_clear        = 1'b1;
      amp_result_d      = 4'd0;
      amp_bit_d         = 2'd3;
      amp_zero_d        = 1'b0;
      count_d           = 12'd0;
    end

    // FIRST WORD AFTER A DIVIDER RESTART
    // The PFD is held with the divider, so no word of the restart cycle is taken. The first
    // word after the common release is dropped too: had up stayed high through the restart,
    // that conversion would never arm and would read -9.
    drop_word_d = div_held_q && !div_rst_d;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q         <= StOff;
      count_q         <= 12'd0;
      enable_q        <= 1'b0;
      div_rst_q       <= 1'b1;
      pfd_rst_n_q     <= 1'b0;
      tail_q          <= TailReset;
      amp_result_q    <= 4'd0;
      amp_bit_q       <= 2'd3;
      amp_zero_q      <= 1'b0;
      high_at_zero_q  <= 1'b0;
      never_reached_q <= 1'b0;
      ratio_known_q   <= 1'b0;
      gain_done_q     <= 1'b0;
      searched_q      <= 1'b0;
      armed_q         <= 1'b0;
      div_held_q      <= 1'b0;
      drop_word_q     <= 1'b0;
    end else begin
      state_q         <= state_d;
      count_q         <= count_d;
      enable_q        <= enable_d;
      div_rst_q       <= div_rst_d;
      pfd_rst_n_q     <= pfd_rst_n_d;
      tail_q          <= tail_d;
      amp_result_q    <= amp_result_d;
      amp_bit_q       <= amp_bit_d;
      amp_zero_q      <= amp_zero_d;
      high_at_zero_q  <= high_at_zero_d;
      never_reached_q <= never_reached_d;
      ratio_known_q   <= ratio_known_d;
      gain_done_q     <= gain_done_d;
      searched_q      <= searched_d;
      armed_q         <= armed_d;
      div_held_q      <= div_rst_d;
      drop_word_q     <= drop_word_d;
    end
  end

  // OUTPUTS
  logic acquiring;

  assign acquiring = (state_q == StAcquire) || (state_q == StLearn);

  assign enable            = enable_q;
  assign div_rst           = div_rst_q;
  assign pfd_rst_n         = pfd_rst_n_q;
  assign tail_code         = tail_q;
  assign capture           = closed && pfd_rst_n_q && !drop_word_q;
  assign filter_update     = running && !pin;
  assign filter_acquire    = (acq_mode == 2'd0) ? acquiring : acq_mode[1];
  assign rail_enable       = (state_q == StAcquire);
  assign track_enable      = (state_q == StTrack) && !track_off;
  assign lock_enable       = (ratio_known_q && state_q == StAcquire) || (state_q == StWaitLock)
                              || (state_q == StGainCal) || (state_q == StTrack)
                              || (state_q == StPinned);
  assign monitor_arm       = armed_q;
  assign state             = state_q;
  assign fail              = (state_q == StFail);
  assign amp_high_at_zero  = high_at_zero_q;
  assign amp_never_reached = never_reached_q;

endmodule
