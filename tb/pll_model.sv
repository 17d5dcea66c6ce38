`timescale 1ns/1fs
// Event-driven model of the analog side of the loop around pll_ctrl: reference, DCO, dividers, PFD, TDC and swing detector.
module pll_model (
  output logic        clk_ctl,
  output logic        clk_div,
  output logic [9:0]  tdc_therm,
  output logic        tdc_done,
  output logic        up_hold,
  output logic        swing_high,

  input  logic [62:0] coarse_th,
  input  logic [19:0] fine_dec,
  input  logic [3:0]  tail_code,
  input  logic        bias_en,
  input  logic        dco_en,
  input  logic        tdc_en,
  input  logic        div_rst,
  input  logic        pfd_rst_n
);

  localparam real Never = 1.0e18;

  // SETTINGS
  // The DCO is a tank of fixed, coarse and fine capacitance, x = C / C(code 0, fine 511):
  //   f = f_top (1 + drift (T - 27)) (1 + f_step) (1 + push (15 - tail)) / sqrt(x),
  //   x = 1 + unit c + unit_extra (c - c_pivot) + lsb (511 - F).
  // unit_extra changes the coarse step about c_pivot without moving the frequency there.
  real f_top_ghz     = 3.55;
  real unit          = 7.133e-3;
  real lsb           = 9.615e-5;
  real unit_extra    = 0.0;
  real c_pivot       = 0.0;
  real drift_per_c   = 0.0;
  real f_step        = 0.0;
  real push          = 0.0;        // frequency pushing per tail unit below code 15
  real temp_start    = 27.0;
  real temp_end      = 27.0;
  real ramp_start_ns = Never;
  real ramp_end_ns   = Never;
  real dco_start_ns  = 400.0;      // from dco_en to oscillation

  real ref_period    = 10.0;
  real ref_delay     = 0.0;        // first reference rising edge
  real dco_phase0    = 0.0;        // DCO cycles at the first oscillation

  real tdc_step_ps   = 7.0;
  real tdc_offset_ps = 0.0;        // added to T before the arbiters
  real convert_ps    = 400.0;      // stop edge to done
  real stretch_ps    = 600.0;      // up fall to up_hold fall
  real pfd_reset_ps  = 150.0;

  int  swing_code    = 7;          // least tail code whose swing passes the threshold
  int  swing_stuck   = -1;         // -1 modelled, 0 stuck low, 1 stuck high
  bit  dco_free      = 1'b0;       // oscillates from time zero, whatever the enables
  bit  div_lost      = 1'b0;       // divided clock stopped

  bit  ref_running   = 1'b1;
  bit  finished      = 1'b0;
  bit  override      = 1'b0;       // TDC outputs from the override fields below
  logic [9:0] override_therm;
  logic       override_done;
  logic       override_up_hold;

  // STATE
  real now;
  real dco_phase, dco_time, dco_freq;
  real div_next_phase;
  bit  dco_running;
  real dco_on_at;
  real div_next, div_fall_next;
  bit  div_counting;
  real ref_next_rise, ref_next_fall;
  real capture_next, clear_start, clear_end, done_at, code_next, pfd_reset_at, swing_at;
  real hold_end_at;
  bit  ref_level, up_state, dn_state;
  real up_rise, up_fall, stop_time;
  bit  arm_wait, armed, start_seen, stop_seen;
  bit  reset_seen;                 // divider or PFD in reset at the clear
  bit  conversion_whole = 1'b0;    // word at this clk_ctl edge started after arming, with no reset
  int  tail_seen;

  // STATISTICS
  // The phase error is taken at the second edge of each pair less than half a period
  // apart, positive when the divided edge is late. Without a slip the difference of the
  // edge counts keeps to three neighbouring values.
  longint ref_edges, div_edges;
  real    last_ref_rise, last_div_rise;
  real    phase_error_ps;
  longint phase_count;
  real    peak_error_ps;
  longint offset_low, offset_high;

  // FREQUENCY
  function automatic int ones63(input logic [62:0] lines);
    int n = 0;
    for (int k = 0; k < 63; k++) n += lines[k];
    return n;
  endfunction

  function automatic int fine_code(input logic [19:0] lines);
    int n = lines[4:0];
    for (int k = 5; k < 20; k++) n += 32 * lines[k];
    return n;
  endfunction

  function automatic real temperature(input real t);
    if (t <= ramp_start_ns) return temp_start;
    if (t >= ramp_end_ns) return temp_end;
    return temp_start + (temp_end - temp_start) * (t - ramp_start_ns) / (ramp_end_ns - ramp_start_ns);
  endfunction

  function automatic real frequency(input int coarse, input int fine, input real t);
    real x;
    x = 1.0 + unit * coarse + unit_extra * (coarse - c_pivot) + lsb * (511 - fine);
    return f_top_ghz * (1.0 + drift_per_c * (temperature(t) - 27.0)) * (1.0 + f_step)
           * (1.0 + push * (15 - int'(tail_code))) / $sqrt(x);
  endfunction

  // Fine LSB that hold the frequency across one coarse unit, from the tank model.
  function automatic real true_ratio();
    return (unit + unit_extra) / lsb;
  endfunction

  // Kp*g of the loop with the DCO at the given codes.
  function automatic real loop_gain(input int coarse, input int fine, input real kp);
    real f, f_lsb;
    f     = frequency(coarse, fine, now);
    f_lsb = frequency(coarse, fine + 1, now) - f;
    return kp * 32.0 * f_lsb / (f * f) * 1.0e3 / (tdc_step_ps / 2.0);
  endfunction

  // EVENT LOOP
  task automatic advance_dco(input real t);
    if (dco_running) dco_phase += dco_freq * (t - dco_time);
    dco_time = t;
  endtask

  task automatic set_frequency();
    if (!dco_running) begin
      dco_freq = 0.0;
    end else begin
      dco_freq = frequency(ones63(coarse_th), fine_code(fine_dec), now);
    end
  endtask

  function automatic real time_of_phase(input real phase);
    if (!dco_running || dco_freq <= 0.0) return Never;
    return dco_time + (phase - dco_phase) / dco_freq;
  endfunction

  task automatic tdc_outputs();
    real t_diff;
    int  count;
    if (!tdc_en) begin
      tdc_therm = '0;
      tdc_done  = 1'b0;
      return;
    end
    count = 0;
    if (stop_seen) begin
      if (start_seen) t_diff = (stop_time - up_rise) * 1.0e3;
      else t_diff = -1.0e6;
      for (int k = 0; k < 10; k++) begin
        if (t_diff + tdc_offset_ps + (5 - k) * tdc_step_ps > 0.0) count++;
      end
    end
    for (int k = 0; k < 10; k++) tdc_therm[k] = (k < count);
    tdc_done = stop_seen;
  endtask

  task automatic fall_of_up();
    if (up_state) begin
      up_fall     = now;
      hold_end_at = now + stretch_ps * 1.0e-3;
    end
    up_state = 1'b0;
  endtask

  // The entry latches arm once up and dn are both low after the clear, never from a level.
  task automatic try_arm();
    if (arm_wait && !up_state && !dn_state) begin
      arm_wait = 1'b0;
      armed    = 1'b1;
    end
  endtask

  task automatic clear_statistics();
    peak_error_ps = 0.0;
    offset_low    = ref_edges - div_edges;
    offset_high   = offset_low;
  endtask

  task automatic note_offset();
    longint offset;
    offset = ref_edges - div_edges;
    if (offset < offset_low) offset_low = offset;
    if (offset > offset_high) offset_high = offset;
  endtask

  task automatic note_phase(input real error_ns);
    phase_error_ps = error_ns * 1.0e3;
    phase_count++;
    if (phase_error_ps > peak_error_ps) peak_error_ps = phase_error_ps;
    if (-phase_error_ps > peak_error_ps) peak_error_ps = -phase_error_ps;
  endtask

  // Moves the divided clock late by the given time, as a slow or lost edge would.
  task automatic delay_divider(input real delay_ns);
    advance_dco(now);
    div_next_phase += delay_ns * dco_freq;
    if (div_fall_next >= Never) div_next = time_of_phase(div_next_phase);
  endtask

  // The reference holds its level from now on, or gives its next rising edge after a delay.
  task automatic stop_reference();
    ref_running = 1'b0;
  endtask

  task automatic start_reference(input real delay_ns);
    ref_next_rise = now + delay_ns;
    ref_next_fall = Never;
    ref_running   = 1'b1;
  endtask

  task automatic reset_state();
    now            = $realtime;
    dco_phase      = dco_phase0;
    dco_time       = now;
    dco_freq       = 0.0;
    dco_running    = 1'b0;
    dco_on_at      = Never;
    div_counting   = 1'b0;
    div_next       = Never;
    div_fall_next  = Never;
    ref_next_rise  = now + ref_delay;
    ref_next_fall  = Never;
    capture_next   = Never;
    clear_start    = Never;
    clear_end      = Never;
    done_at        = Never;
    hold_end_at    = Never;
    code_next      = Never;
    pfd_reset_at   = Never;
    swing_at       = now;
    ref_level      = 1'b0;
    up_state       = 1'b0;
    dn_state       = 1'b0;
    up_rise        = -Never;
    up_fall        = -Never;
    stop_time      = 0.0;
    arm_wait       = 1'b0;
    armed          = 1'b0;
    start_seen     = 1'b0;
    stop_seen      = 1'b0;
    reset_seen     = 1'b1;
    conversion_whole = 1'b0;
    tail_seen      = -1;
    div_next_phase = 0.0;
    ref_running    = 1'b1;
    ref_edges      = 0;
    div_edges      = 0;
    last_ref_rise  = -Never;
    last_div_rise  = -Never;
    phase_error_ps = 0.0;
    phase_count    = 0;
    peak_error_ps  = 0.0;
    offset_low     = 0;
    offset_high    = 0;
    if (dco_free) dco_on_at = now;
    clk_ctl        = 1'b1;
    clk_div        = 1'b0;
    tdc_therm      = '0;
    tdc_done       = 1'b0;
    up_hold        = 1'b0;
    swing_high     = 1'b0;
  endtask

  // One time point a pass. The loop ends when the bench sets finished, and the bench
  // bounds each wait by a count of clk_ctl or clk_div edges.
  task automatic step();
    real t;
    t = Never;
    if (ref_running && ref_next_rise < t) t = ref_next_rise;
    if (ref_running && ref_next_fall < t) t = ref_next_fall;
    if (div_next < t) t = div_next;
    if (div_fall_next < t) t = div_fall_next;
    if (clear_start < t) t = clear_start;
    if (clear_end < t) t = clear_end;
    if (done_at < t) t = done_at;
    if (hold_end_at < t) t = hold_end_at;
    if (code_next < t) t = code_next;
    if (pfd_reset_at < t) t = pfd_reset_at;
    if (dco_on_at < t) t = dco_on_at;
    if (swing_at < t) t = swing_at;
    if (t >= Never) t = now + ref_period;   // nothing scheduled: idle for one period

    #(t - now);
    now = t;
    advance_dco(now);

    // DCO START AND STOP
    if (dco_on_at <= now) begin
      dco_on_at   = Never;
      dco_running = 1'b1;
      swing_at    = now;
      set_frequency();
      if (div_counting) div_next = time_of_phase(div_next_phase);
    end

    // REFERENCE
    if (ref_running && ref_next_rise <= now) begin
      ref_level      = 1'b1;
      clk_ctl        = 1'b0;
      ref_next_fall  = now + ref_period / 2.0;
      ref_next_rise  = now + ref_period;
      last_ref_rise  = now;
      ref_edges++;
      note_offset();
      if (now - last_div_rise < ref_period / 2.0) note_phase(last_div_rise - now);
      if (pfd_rst_n && !up_state) begin
        up_state = 1'b1;
        if (armed && !start_seen) begin
          up_rise    = now;
          start_seen = 1'b1;
        end
        if (dn_state) pfd_reset_at = now + pfd_reset_ps * 1.0e-3;
      end
    end else if (ref_running && ref_next_fall <= now) begin
      ref_level        = 1'b0;
      ref_next_fall    = Never;
      conversion_whole = start_seen && !reset_seen;
      clk_ctl          = 1'b1;
      code_next        = now + 0.05;
      clear_start      = now + 1.0;
    end

    // DIVIDER
    if (div_next <= now) begin
      div_next = Never;
      if (div_counting && !div_lost) begin
        clk_div       = 1'b1;
        last_div_rise = now;
        div_edges++;
        note_offset();
        if (now - last_ref_rise < ref_period / 2.0) note_phase(now - last_ref_rise);
        div_fall_next = time_of_phase(div_next_phase + 16.0);
        if (pfd_rst_n && !dn_state) begin
          dn_state = 1'b1;
          if (armed && !stop_seen) begin
            stop_seen = 1'b1;
            stop_time = now;
            done_at   = now + convert_ps * 1.0e-3;
          end
          if (up_state) pfd_reset_at = now + pfd_reset_ps * 1.0e-3;
        end
      end
      div_next_phase += 32.0;
      if (div_counting && div_fall_next >= Never) div_next = time_of_phase(div_next_phase);
    end
    if (div_fall_next <= now) begin
      clk_div       = 1'b0;
      div_fall_next = Never;
      div_next      = time_of_phase(div_next_phase);
    end

    // PFD RESET
    if (pfd_reset_at <= now) begin
      pfd_reset_at = Never;
      dn_state     = 1'b0;
      fall_of_up();
      try_arm();
    end

    // TDC CLEAR AND OUTPUTS
    // The arbiters have decided by the time done rises, and a start still missing then
    // lies far outside the line.
    if (clear_start <= now) begin
      clear_start = Never;
      clear_end   = now + 2.0;
      done_at     = Never;
      arm_wait    = 1'b0;
      armed       = 1'b0;
      stop_seen   = 1'b0;
      start_seen  = 1'b0;
      reset_seen  = !div_counting || !pfd_rst_n;
      tdc_therm   = '0;
      tdc_done    = 1'b0;
    end
    if (clear_end <= now) begin
      clear_end = Never;
      arm_wait  = 1'b1;
      try_arm();
    end
    if (done_at <= now) begin
      done_at = Never;
      tdc_outputs();
    end
    if (hold_end_at <= now) begin
      hold_end_at = Never;
    end

    // CODES FROM THE LOGIC
    if (code_next <= now) begin
      code_next = Never;
      update_from_logic();
    end

    // SWING DETECTOR
    if (swing_at <= now) begin
      swing_at = Never;
      if (swing_stuck == 0) swing_high = 1'b0;
      else if (swing_stuck == 1) swing_high = 1'b1;
      else swing_high = dco_running && (int'(tail_code) >= swing_code);
    end

    up_hold = up_state || (now < up_fall + stretch_ps * 1.0e-3);
    if (override) begin
      tdc_therm = override_therm;
      tdc_done  = override_done;
      up_hold   = override_up_hold;
    end
  endtask

  task automatic update_from_logic();
    // ENABLES
    if (dco_en && bias_en && !dco_running && dco_on_at >= Never && !dco_free) begin
      dco_on_at = now + dco_start_ns;
    end
    if (!(dco_en && bias_en) && dco_running && !dco_free) begin
      dco_running = 1'b0;
      dco_freq    = 0.0;
      swing_at    = now;
    end
    set_frequency();

    // DIVIDER RESET
    if (div_rst && div_counting) begin
      div_counting  = 1'b0;
      div_next      = Never;
      div_fall_next = Never;
      clk_div       = 1'b0;
    end else if (!div_rst && !div_counting) begin
      div_counting   = 1'b1;
      // The chain counts DCO rising edges, so its first edge falls on the 16th of them.
      div_next_phase = $floor(dco_phase) + 16.0;
      div_next       = time_of_phase(div_next_phase);
    end else if (div_counting && div_fall_next >= Never) begin
      div_next = time_of_phase(div_next_phase);
    end else if (div_counting) begin
      div_fall_next = time_of_phase(div_next_phase - 16.0);
    end

    // PFD RESET
    if (!pfd_rst_n) begin
      dn_state     = 1'b0;
      pfd_reset_at = Never;
      fall_of_up();
      try_arm();
    end

    if (int'(tail_code) != tail_seen) begin
      tail_seen = int'(tail_code);
      swing_at  = now + 20.0;
    end
  endtask

  // The bench restarts the model with each case, through restart_request.
  bit restart_request = 1'b0;

  initial begin
    reset_state();
    while (!finished) begin
      if (restart_request) begin
        restart_request = 1'b0;
        reset_state();
      end
      step();
    end
  end

endmodule
