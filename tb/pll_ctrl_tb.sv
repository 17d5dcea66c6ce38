`timescale 1ns/1fs
// Self-checking bench of pll_ctrl with its loops closed around the analog model.
module pll_ctrl_tb;

  // REGISTER MAP
  localparam logic [7:0] AddrCtrl       = 8'h00;
  localparam logic [7:0] AddrStatus     = 8'h04;
  localparam logic [7:0] AddrEvents     = 8'h08;
  localparam logic [7:0] AddrIrqEnable  = 8'h0c;
  localparam logic [7:0] AddrCoarse     = 8'h10;
  localparam logic [7:0] AddrIntegrator = 8'h14;
  localparam logic [7:0] AddrFine       = 8'h18;
  localparam logic [7:0] AddrRatio      = 8'h1c;
  localparam logic [7:0] AddrGain       = 8'h20;
  localparam logic [7:0] AddrSaturation = 8'h24;
  localparam logic [7:0] AddrLockWindow = 8'h28;
  localparam logic [7:0] AddrTail       = 8'h2c;
  localparam logic [7:0] AddrMonitor    = 8'h30;

  localparam logic [31:0] CtrlPreset = 32'h7c;   // wait, searches and calibrations skipped
  localparam logic [31:0] CtrlPin    = 32'h02;

  localparam int EventLockLost     = 0;
  localparam int EventRefLost      = 1;
  localparam int EventFreqFault    = 2;
  localparam int EventCalFail      = 3;
  localparam int EventHighAtZero   = 7;
  localparam int EventNeverReached = 8;
  localparam logic [31:0] EventsAll = 32'h3ff;

  localparam int StateWait    = 1;
  localparam int StateAmp     = 2;
  localparam int StateBand    = 3;
  localparam int StateAcquire = 5;
  localparam int StateTrack   = 9;
  localparam int StateFail    = 12;
  localparam int StateCheck   = 13;

  localparam real TargetGhz = 3.2;

  // DUT AND MODEL
  logic        clk_ctl, clk_div, rst_n;
  logic [9:0]  tdc_therm;
  logic        tdc_done, tdc_up, swing_high;
  logic [62:0] coarse_th;
  logic [19:0] fine_dec;
  logic [3:0]  tail_code;
  logic        bias_en, dco_en, tdc_en, div_rst, pfd_rst_n;
  logic        lock, clk_good, irq;
  logic        pclk = 1'b0;
  logic        presetn;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;

  pll_model model (
    .clk_ctl    (clk_ctl),
    .clk_div    (clk_div),
    .tdc_therm  (tdc_therm),
    .tdc_done   (tdc_done),
    .up_hold    (tdc_up),
    .swing_high (swing_high),
    .coarse_th  (coarse_th),
    .fine_dec   (fine_dec),
    .tail_code  (tail_code),
    .bias_en    (bias_en),
    .dco_en     (dco_en),
    .tdc_en     (tdc_en),
    .div_rst    (div_rst),
    .pfd_rst_n  (pfd_rst_n)
  );

  pll_ctrl dut (
    .clk_ctl    (clk_ctl),
    .clk_div    (clk_div),
    .rst_n      (rst_n),
    .tdc_therm  (tdc_therm),
    .tdc_done   (tdc_done),
    .tdc_up     (tdc_up),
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
    .pclk       (pclk),
    .presetn    (presetn),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr),
    .pwdata     (pwdata),
    .prdata     (prdata),
    .pready     (pready),
    .pslverr    (pslverr)
  );

  // The bus clock is unrelated to the reference and keeps running when it stops.
  real pclk_half = 8.5;

  initial begin
    while (!model.finished) #(pclk_half) pclk = !pclk;
  end

  // RESULTS
  int    failures = 0;
  int    cases = 0;
  int    case_checks, case_failures;
  string case_name;
  int    monitor_freq_flag = 0;
  int    monitor_ref_flag = 0;

  task automatic begin_case(input string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
  endtask

  task automatic end_case();
    cases++;
    failures += case_failures;
    if (case_failures == 0) begin
      $display("case %s: %0d checks, 0 failures", case_name, case_checks);
    end else begin
      $display("case %s: %0d checks, %0d failures, listed miss", case_name, case_checks, case_failures);
    end
  endtask

  task automatic check(input bit condition, input string what);
    case_checks++;
    if (!condition) begin
      case_failures++;
      $display("  FAIL %s: %s", case_name, what);
    end
  endtask

  // LOCK WATCH
  int lock_rises = 0;
  int lock_falls = 0;

  always @(posedge lock) lock_rises++;
  always @(negedge lock) if (rst_n) lock_falls++;

  // WAITS
  task automatic wait_ctl(input int cycles);
    repeat (cycles) @(posedge clk_ctl);
  endtask

  task automatic wait_div(input int cycles);
    repeat (cycles) @(posedge clk_div);
  endtask

  // Cycles until lock, or -1 after the limit.
  task automatic wait_lock(input int limit, output int cycles);
    cycles = -1;
    for (int k = 0; k < limit; k++) begin
      @(posedge clk_ctl);
      if (lock) begin
        cycles = k;
        break;
      end
    end
  endtask

  task automatic wait_state(input int state, input int limit, output int cycles);
    cycles = -1;
    for (int k = 0; k < limit; k++) begin
      @(posedge clk_ctl);
      if (int'(dut.state) == state) begin
        cycles = k;
        break;
      end
    end
  endtask

  // APB
  // A write of a setting can wait for the one before it to cross, so the access phase is
  // bounded by more bus cycles than the register block's own limit.
  localparam int AccessLimit = 300;

  int wait_states;

  task automatic apb_write_cycle(input logic [7:0] address, input logic [31:0] data, output bit error);
    @(posedge pclk);
    #0.2;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(posedge pclk);
    #0.2;
    penable = 1'b1;
    error   = 1'b1;
    for (int k = 0; k < AccessLimit; k++) begin
      @(posedge pclk);
      if (pready) begin
        error = pslverr;
        break;
      end
      wait_states++;
    end
    #0.2;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output bit error);
    apb_write_cycle(address, data, error);
    repeat (2) @(posedge pclk);
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output bit error);
    @(posedge pclk);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    error   = 1'b1;
    data    = 'x;
    for (int k = 0; k < AccessLimit; k++) begin
      @(posedge pclk);
      if (pready) begin
        error = pslverr;
        data  = prdata;
        break;
      end
    end
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    repeat (2) @(posedge pclk);
  endtask

  task automatic write(input logic [7:0] address, input logic [31:0] data);
    bit error;
    apb_write(address, data, error);
    check(!error, $sformatf("write to 0x%02h accepted", address));
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] data);
    bit error;
    apb_read(address, data, error);
    check(!error, $sformatf("read of 0x%02h accepted", address));
  endtask

  // The snapshot of the status crosses in a few bus cycles, so reads that follow a change
  // wait for it first.
  task automatic settle_status();
    repeat (12) @(posedge pclk);
  endtask

  // MODEL SETUPS
  // Typical: 7 ps TDC step, 125 kHz fine LSB and 9.3 MHz coarse step at 3.2 GHz.
  // Slow and fast move the step and the fine LSB as the loop budget gives them.
  task automatic model_corner(input string corner);
    model.unit        = 7.133e-3;
    model.unit_extra  = 0.0;
    model.c_pivot     = 0.0;
    model.drift_per_c = 0.0;
    model.f_step      = 0.0;
    model.temp_start  = 27.0;
    model.temp_end    = 27.0;
    model.ramp_start_ns = 1.0e18;
    model.ramp_end_ns   = 1.0e18;
    model.swing_code  = 7;
    model.swing_stuck = -1;
    model.dco_free    = 1'b0;
    model.div_lost    = 1'b0;
    model.override    = 1'b0;
    model.push        = 0.0;
    model.convert_ps  = 400.0;
    model.stretch_ps  = 600.0;
    model.tdc_offset_ps = 0.0;
    if (corner == "slow") begin
      model.lsb         = 9.615e-5 * 0.85;
      model.tdc_step_ps = 10.0;
    end else if (corner == "fast") begin
      model.lsb         = 9.615e-5 * 1.2;
      model.tdc_step_ps = 4.9;
    end else begin
      model.lsb         = 9.615e-5;
      model.tdc_step_ps = 7.0;
    end
  endtask

  // Places 3.2 GHz at fine code 256 of the given fractional coarse code.
  task automatic model_band(input real coarse_target);
    model.f_top_ghz = TargetGhz * $sqrt(1.0 + model.unit * coarse_target + model.lsb * 255.0);
  endtask

  // Fine code that gives 3.2 GHz at a coarse code, from the model.
  function automatic real exact_fine(input int coarse);
    real x;
    x = model.f_top_ghz * (1.0 + model.drift_per_c * (model.temperature(model.now) - 27.0)) / TargetGhz;
    x = x * x;
    return 511.0 - (x - 1.0 - model.unit * coarse - model.unit_extra * (coarse - model.c_pivot)) / model.lsb;
  endfunction

  task automatic reset_all(input real ref_delay, input real dco_phase);
    rst_n   = 1'b0;
    presetn = 1'b0;
    model.ref_delay       = ref_delay;
    model.dco_phase0      = dco_phase;
    model.restart_request = 1'b1;
    repeat (3) @(posedge pclk);
    rst_n   = 1'b1;
    presetn = 1'b1;
    lock_rises = 0;
    lock_falls = 0;
  endtask

  // Starts in lock at the given coarse code, every search and calibration skipped.
  task automatic preset_start(input int coarse);
    real fine;
    fine = exact_fine(coarse);
    model.dco_free = 1'b1;
    reset_all(1.3, 0.0);
    write(AddrCoarse, 32'(coarse));
    write(AddrIntegrator, 32'($rtoi(fine * 4096.0)));
    write(AddrRatio, 32'($rtoi(model.true_ratio() * 16.0 + 0.5)));
    write(AddrCtrl, CtrlPreset | 32'h1);
  endtask

  // COLD START
  // The caller sets up the model; coarse_target only judges the band found.
  task automatic cold_start(input real coarse_target, input string corner, input int seed,
                            input bit hold);
    int          cycles, state_cycles, ideal, coarse, kp_code;
    logic [31:0] value;
    real         ratio, gain, lock_us;

    reset_all(1.0 + 8.0 * ((seed * 37) % 97) / 97.0, 100.0 * ((seed * 53) % 89) / 89.0);

    wait_lock(4000, cycles);
    lock_us = cycles * 0.01;
    check(cycles >= 0, "lock rises");
    check(cycles >= 0 && lock_us <= 30.0, $sformatf("lock within 30 us of reset (%0.2f us)", lock_us));
    wait_state(StateTrack, 400, state_cycles);
    check(state_cycles >= 0, "gain calibration ends in tracking");

    read(AddrCoarse, value);
    coarse = int'(value[21:16]);
    ideal  = $rtoi(coarse_target);
    check(coarse >= ideal - 1 && coarse <= ideal + 2,
          $sformatf("band %0d for a target at %0.2f", coarse, coarse_target));
    read(AddrRatio, value);
    ratio = real'(value[28:16]) / 16.0;
    check(ratio > 0.97 * model.true_ratio() && ratio < 1.03 * model.true_ratio(),
          $sformatf("R %0.2f against %0.2f", ratio, model.true_ratio()));
    read(AddrGain, value);
    kp_code = int'(value[23:16]);
    gain    = model.loop_gain(coarse, int'(dut.fine), kp_code / 64.0);
    check(gain > 0.07 * 0.75 && gain < 0.07 * 1.25,
          $sformatf("Kp*g %0.4f after gain calibration (Kp %0d/64)", gain, kp_code));
    $display("  %s band %0.1f seed %0d: lock %0.2f us, band %0d, R %0.2f (model %0.2f), Kp*g %0.4f",
             corner, coarse_target, seed, lock_us, coarse, ratio, model.true_ratio(), gain);

    if (hold) begin
      model.clear_statistics();
      wait_ctl(2100);
      check(lock && lock_falls == 0, "lock held for 2100 cycles");
      check(clk_good, "clock monitor reports a good clock");
      check(model.offset_high - model.offset_low <= 2, "no cycle slip while locked");
      // The band limit event only says that the search ended at code 0 or 63.
      read(AddrEvents, value);
      check(value[8:0] == 9'd0, $sformatf("no fault event raised (0x%03h)", value[9:0]));
      check(!irq, "no interrupt");
    end
  endtask

  task automatic case_cold_start(input string name, input real coarse_target);
    begin_case(name);
    for (int seed = 1; seed <= 2; seed++) begin
      model_corner("typ");
      model_band(coarse_target);
      cold_start(coarse_target, "typ", seed, seed == 1);
    end
    end_case();
  endtask

  // CALIBRATION THAT CANNOT SUCCEED
  task automatic case_calibration_fail();
    int          cycles;
    logic [31:0] value;

    begin_case("calibration_fail");
    for (int side = 0; side < 2; side++) begin
      model_corner("typ");
      // Every band below 3.2 GHz, then every band above it.
      model.f_top_ghz = side == 0 ? 3.10 : 4.30;
      reset_all(2.0, 0.0);
      // With the range far above, the integrator need not reach a rail, so the failure
      // may only come from the acquisition limit, 4095 cycles after the divider restart.
      wait_state(StateFail, 6600, cycles);
      check(cycles >= 0, $sformatf("failure status with the range %s 3.2 GHz",
                                   side == 0 ? "below" : "above"));
      $display("  range %s 3.2 GHz: failure %0d cycles after reset", side == 0 ? "below" : "above",
               cycles);
      wait_ctl(200);
      check(lock_rises == 0 && !lock, "lock never rises");
      settle_status();
      read(AddrStatus, value);
      check(value[4] == 1'b1 && value[0] == 1'b0, "status shows the failure and no lock");
      read(AddrEvents, value);
      check(value[EventCalFail], "calibration failure event");
      check(irq, "interrupt raised");
    end
    end_case();
  endtask

  // LOST REFERENCE
  task automatic case_reference_loss();
    int          cycles, div_count;
    logic [31:0] value;
    bit          lock_fell;

    begin_case("reference_loss");
    model_corner("typ");
    model_band(20.4);
    preset_start(20);
    wait_lock(400, cycles);
    check(cycles >= 0, "preset start locks");
    wait_state(StateTrack, 100, cycles);
    wait_ctl(1100);
    check(clk_good, "monitor window closes good before the loss");

    // Count divided edges from the last reference edge until lock falls.
    @(posedge clk_ctl);
    model.stop_reference();
    div_count = 0;
    lock_fell = 1'b0;
    for (int k = 0; k < 40; k++) begin
      @(posedge clk_div);
      div_count++;
      #0.1;
      if (!lock) begin
        lock_fell = 1'b1;
        break;
      end
    end
    check(lock_fell && div_count <= 16,
          $sformatf("lock falls %0d divided cycles after the reference stops", div_count));
    $display("  lock fell %0d divided cycles after the last reference edge", div_count);
    check(!clk_good, "clk_good falls with the reference");
    wait_div(200);
    read(AddrStatus, value);
    check(value[2] && !value[0], "status read with the reference stopped: timeout set, no lock");
    read(AddrEvents, value);
    check(value[EventRefLost] && value[EventLockLost], "sticky reference and lock loss events");
    check(irq, "interrupt raised");
    monitor_ref_flag = value[EventRefLost];

    // Return with the phase well away from the old one.
    write(AddrEvents, EventsAll);
    model.start_reference(3.7);
    wait_lock(600, cycles);
    check(cycles >= 0, $sformatf("relock after the reference returns (%0d cycles)", cycles));
    $display("  relock %0d cycles after the reference returned", cycles);
    wait_ctl(3200);
    settle_status();
    read(AddrEvents, value);
    check(!value[EventFreqFault], "no frequency flag from the outage");
    check(clk_good && lock, "clock good and locked after three windows");
    end_case();
  endtask

  // MONITOR FREQUENCY FAULT
  task automatic case_monitor_frequency();
    int          cycles;
    logic [31:0] value;
    bit          flag_before;

    begin_case("monitor_frequency");
    model_corner("typ");
    model_band(33.7);
    preset_start(33);
    wait_lock(400, cycles);
    check(cycles >= 0, "preset start locks");
    wait_state(StateTrack, 100, cycles);
    wait_ctl(1100);
    check(clk_good, "first window good");

    // Pin the fine code at its present value, then run one window with no step.
    settle_status();
    read(AddrFine, value);
    write(AddrIntegrator, {11'd0, value[8:0], 12'd0});
    write(AddrCtrl, CtrlPreset | CtrlPin);
    wait_ctl(2200);
    settle_status();
    read(AddrEvents, value);
    flag_before = value[EventFreqFault];
    check(!flag_before, "no frequency flag with the fine code pinned and no step");

    model.f_step = 0.005;
    wait_ctl(2200);
    settle_status();
    read(AddrEvents, value);
    check(value[EventFreqFault], "0.5% step raises the frequency flag");
    read(AddrStatus, value);
    check(value[3] && !value[1], "status shows the fault and clk_good low");
    read(AddrMonitor, value);
    check(int'(value[11:0]) >= 1027 && int'(value[11:0]) <= 1031,
          $sformatf("window count %0d for +0.5%%", value[11:0]));
    $display("  window count %0d with the 0.5%% step", value[11:0]);
    check(irq, "interrupt raised");
    read(AddrEvents, value);
    monitor_freq_flag = (!flag_before && value[EventFreqFault]) ? 1 : 0;

    // Release the pin and remove the step: the loop locks again.
    model.f_step = 0.0;
    write(AddrCtrl, CtrlPreset);
    wait_lock(600, cycles);
    check(cycles >= 0, "relock after the pin is released");
    end_case();
  endtask

  // GAIN CALIBRATION AT THE SLOW AND FAST LOOP GAINS
  task automatic case_gain_calibration(input string corner);
    begin_case({"gain_calibration_", corner});
    model_corner(corner);
    model_band(40.3);
    cold_start(40.3, corner, 3, 1'b1);
    end_case();
  endtask

  // DRIFT RAMP
  int          steps_seen;
  real         landing_worst;
  real         landing_first;
  bit          watch_steps;

  always @(posedge clk_ctl) begin
    if (watch_steps && dut.u_drift_tracker.offset_load) begin
      real applied, landing;
      applied = real'(dut.u_drift_tracker.pending_ratio_q) / 16.0;
      landing = applied / model.true_ratio() - 1.0;
      steps_seen++;
      if (steps_seen == 1) landing_first = landing;
      if (steps_seen > 2 && (landing > landing_worst || -landing > landing_worst)) begin
        landing_worst = landing < 0.0 ? -landing : landing;
      end
    end
  end

  task automatic case_drift_ramp();
    int          cycles, coarse_start, coarse_end;
    logic [31:0] value;
    real         ratio;

    begin_case("drift_ramp");
    model_corner("typ");
    model.drift_per_c = -250.0e-6;
    model.temp_start  = -40.0;
    model.temp_end    = 125.0;
    model_band(40.0);
    // The target sits in band 40 at 27 C. At -40 C the DCO is 1.7% faster, about six
    // bands higher, and at 125 C it is 2.4% slower, about nine bands lower.
    cold_start(46.3, "typ", 4, 1'b0);
    wait_ctl(200);
    coarse_start = int'(dut.coarse);

    // The coarse step grows by 10% about the present band, so the learned R is 10% low.
    model.c_pivot    = coarse_start;
    model.unit_extra = 0.1 * model.unit;
    steps_seen    = 0;
    landing_worst = 0.0;
    landing_first = 0.0;
    watch_steps   = 1'b1;
    model.clear_statistics();
    lock_falls = 0;
    model.ramp_start_ns = model.now;
    model.ramp_end_ns   = model.now + 1.0e6;
    wait_ctl(100500);
    watch_steps = 1'b0;
    coarse_end  = int'(dut.coarse);

    check(lock && lock_falls == 0, "lock held through the ramp");
    check(model.offset_high - model.offset_low <= 2, "no cycle slip");
    check(coarse_start - coarse_end >= 12,
          $sformatf("coarse steps %0d to %0d through the ramp", coarse_start, coarse_end));
    check(landing_worst <= 0.03, $sformatf("landing error after refinement %0.2f%%", 100.0 * landing_worst));
    settle_status();
    read(AddrRatio, value);
    ratio = real'(value[28:16]) / 16.0;
    check(ratio > 0.97 * model.true_ratio() && ratio < 1.03 * model.true_ratio(),
          $sformatf("R refined to %0.2f against %0.2f", ratio, model.true_ratio()));
    check(model.peak_error_ps < 40.0, $sformatf("peak phase error %0.1f ps", model.peak_error_ps));
    $display("  ramp: %0d steps, first landing %0.1f%%, worst later %0.2f%%, peak %0.1f ps, R %0.2f",
             steps_seen, 100.0 * landing_first, 100.0 * landing_worst, model.peak_error_ps, ratio);
    end_case();
  endtask

  // DIVIDER RESTART FROM RANDOM PHASES
  // A fixed linear congruential sequence, so that every run sees the same phases.
  function automatic int next_random(input int value);
    return int'((longint'(value) * 1103515245 + 12345) % 2147483648);
  endfunction

  task automatic case_divider_restart();
    int     cycles, seed, worst_cycles;
    longint count_before;
    real    first_error, worst_error;

    begin_case("divider_restart");
    model_corner("typ");
    model_band(10.5);
    preset_start(10);
    wait_lock(400, cycles);
    check(cycles >= 0, "preset start locks");
    seed = 7;
    worst_error  = 0.0;
    worst_cycles = 0;
    for (int run = 0; run < 16; run++) begin
      wait_ctl(50);
      model.stop_reference();
      seed = next_random(seed);
      wait_div(30 + seed % 50);
      seed = next_random(seed);
      model.start_reference(0.5 + 9.0 * (seed % 1000) / 1000.0);
      // The first pair of edges after the restart gives the first phase error.
      wait(dut.pfd_rst_n == 1'b0);
      wait(dut.pfd_rst_n == 1'b1);
      count_before = model.phase_count;
      for (int k = 0; k < 4 && model.phase_count == count_before; k++) @(posedge clk_ctl);
      first_error = model.phase_error_ps;
      if (first_error > worst_error || -first_error > worst_error) begin
        worst_error = first_error < 0.0 ? -first_error : first_error;
      end
      wait_lock(600, cycles);
      check(cycles >= 0, $sformatf("run %0d relocks", run));
      if (cycles > worst_cycles) worst_cycles = cycles;
    end
    // The release can fall anywhere in a DCO cycle, so the first edges are a DCO cycle
    // and the release delay apart at most: the same reference cycle, not up to 10 ns.
    check(worst_error < 500.0, $sformatf("first divided edge in the reference cycle of the release (%0.2f ps)",
                                         worst_error));
    $display("  16 restarts: worst first error %0.2f ps, slowest relock %0d cycles", worst_error,
             worst_cycles);
    end_case();
  endtask

  // ACQUISITION RESTART WITH UP HIGH
  // A restart written while the divided edge lags past the capture edge, so that up is high
  // when the dividers stop. The watch keeps the values each clk_ctl edge sees, from the
  // restart edge on: resets, the word that the filter takes and whether the model's
  // conversion behind it started from armed latches with no reset in it.
  localparam int WatchEdges = 12;

  bit restart_watch = 1'b0;
  int restart_index = -1;
  bit up_at_restart;
  bit watch_div_rst [WatchEdges];
  bit watch_pfd_rst_n [WatchEdges];
  bit watch_taken [WatchEdges];
  bit watch_whole [WatchEdges];
  int watch_word [WatchEdges];

  always @(posedge clk_ctl) begin
    if (restart_watch && restart_index < 0 && dut.restart) begin
      restart_index = 0;
      up_at_restart = model.up_state;
    end
    if (restart_index >= 0 && restart_index < WatchEdges) begin
      watch_div_rst[restart_index]   = div_rst;
      watch_pfd_rst_n[restart_index] = pfd_rst_n;
      watch_taken[restart_index]     = dut.u_loop_filter.update;
      watch_whole[restart_index]     = model.conversion_whole;
      watch_word[restart_index]      = int'(dut.word);
      restart_index++;
    end
  end

  task automatic restart_with_lag(input real lag_ns);
    restart_index = -1;
    restart_watch = 1'b1;
    fork
      write(AddrCtrl, CtrlPreset | 32'h1);
      begin
        // The restart reaches the sequencer one edge after the pulse appears, so the divided
        // edge moved now is the one of the restart cycle.
        for (int k = 0; k < 60 && !dut.restart; k++) begin
          @(posedge clk_ctl);
          #0.1;
        end
        #2.9;
        model.delay_divider(lag_ns - (model.last_div_rise - model.last_ref_rise));
      end
    join
    wait_ctl(WatchEdges + 1);
    restart_watch = 1'b0;
  endtask

  task automatic case_acquisition_restart();
    int    cycles, release_edge, first_taken;
    bit    paired, cut_taken;
    string words;
    real   lag;

    begin_case("acquisition_restart");
    model_corner("typ");
    model_band(35.5);
    preset_start(35);
    wait_lock(400, cycles);
    check(cycles >= 0, "preset start locks");
    for (int run = 0; run < 3; run++) begin
      lag = run == 0 ? 5.5 : (run == 1 ? 7.0 : 9.0);
      wait_ctl(20);
      restart_with_lag(lag);
      check(restart_index == WatchEdges, $sformatf("lag %0.1f ns: restart seen", lag));
      check(up_at_restart, $sformatf("lag %0.1f ns: up high on the restart edge", lag));
      check(!watch_div_rst[0] && watch_pfd_rst_n[0] && watch_div_rst[1] && !watch_pfd_rst_n[1],
            $sformatf("lag %0.1f ns: dividers and PFD enter reset on the restart edge", lag));

      release_edge = -1;
      paired       = 1'b1;
      first_taken  = -1;
      cut_taken    = 1'b0;
      words        = "";
      for (int k = 1; k < WatchEdges; k++) begin
        paired &= (watch_div_rst[k] == !watch_pfd_rst_n[k]);
        if (release_edge < 0 && !watch_div_rst[k]) release_edge = k - 1;
        if (watch_taken[k]) begin
          if (first_taken < 0) first_taken = k;
          cut_taken |= !watch_whole[k];
          words = {words, $sformatf(" %0d", watch_word[k])};
          if (!watch_whole[k]) words = {words, " (cut)"};
        end
      end
      check(paired && release_edge > 0,
            $sformatf("lag %0.1f ns: dividers and PFD leave reset together (edge %0d)", lag,
                      release_edge));
      check(!watch_taken[1] && !watch_taken[2],
            $sformatf("lag %0.1f ns: first two words after the restart discarded", lag));
      check(first_taken > 0, $sformatf("lag %0.1f ns: the filter takes words after the restart", lag));
      check(!cut_taken, $sformatf("lag %0.1f ns: no word from a cut conversion reaches the filter (%s)",
                                  lag, words));
      $display("  lag %0.1f ns: release on edge %0d, first word taken on edge %0d, words%s", lag,
               release_edge, first_taken, words);
      wait_lock(600, cycles);
      check(cycles >= 0, $sformatf("lag %0.1f ns: relock (%0d cycles)", lag, cycles));
    end
    end_case();
  endtask

  // DECODE OF EVERY CODE
  // Moves the divided edge to a lag behind the reference edge, read after both edges of
  // the cycle. The lag only grows here, so the divider is only delayed.
  task automatic set_lag(input real lag_ns);
    @(posedge clk_ctl);
    #3.0;
    model.delay_divider(lag_ns - (model.last_div_rise - model.last_ref_rise));
  endtask

  // Moves the next divided edge ahead of the next reference edge, from lock.
  task automatic set_lead(input real lead_ns);
    @(negedge clk_ctl);
    #1.0;
    model.delay_divider(-lead_ns - (model.last_div_rise - model.last_ref_rise));
  endtask

  task automatic case_decode();
    logic [31:0] value;
    int          expected, cycles, fine_before;
    real         lag;

    begin_case("decode");
    model_corner("typ");
    model_band(25.5);
    preset_start(25);
    wait_lock(400, cycles);
    write(AddrCtrl, CtrlPreset | CtrlPin);
    model.override = 1'b1;
    for (int done = 0; done < 2; done++) begin
      for (int hold = 0; hold < 2; hold++) begin
        for (int m = 0; m <= 10; m++) begin
          model.override_therm   = 10'((1 << m) - 1);
          model.override_done    = done[0];
          model.override_up_hold = hold[0];
          wait_ctl(4);
          settle_status();
          read(AddrFine, value);
          expected = done ? 2 * m - 9 : (hold ? 11 : -9);
          check($signed(value[20:16]) == expected,
                $sformatf("m %0d done %0d up_hold %0d reads %0d, expected %0d", m, done, hold,
                          $signed(value[20:16]), expected));
          if (!done) break;
        end
      end
    end

    // A single bubble moves the word by at most one step.
    model.override_therm = 10'b0000101111;
    model.override_done  = 1'b1;
    wait_ctl(4);
    settle_status();
    read(AddrFine, value);
    check($signed(value[20:16]) == 2 * 5 - 9 || $signed(value[20:16]) == 2 * 4 - 9,
          "bubble in the thermometer");

    // Closed loop: a saturated positive word raises the fine code, a negative one lowers it.
    write(AddrCtrl, CtrlPreset);
    wait_ctl(8);
    for (int sign = 0; sign < 2; sign++) begin
      fine_before = int'(dut.fine);
      model.override_therm = sign ? 10'h000 : 10'h3ff;
      model.override_done  = 1'b1;
      wait_ctl(3);
      check(sign ? int'(dut.fine) < fine_before : int'(dut.fine) > fine_before,
            $sformatf("fine code moves %s for a %s word", sign ? "down" : "up",
                      sign ? "negative" : "positive"));
    end
    model.override = 1'b0;
    wait_lock(600, cycles);

    // The divided clock late past the capture, then lost: done low with up_hold high, +11.
    model.delay_divider(6.0);
    wait_ctl(2);
    check(dut.word_q == 5'sd11, "divided clock late: word +11");
    model.div_lost = 1'b1;
    fine_before = int'(dut.integrator >> 12);
    wait_ctl(20);
    check(dut.word_q == 5'sd11 && int'(dut.integrator >> 12) >= fine_before + 2,
          $sformatf("divided clock lost: word %0d, integrator %0d from %0d", dut.word_q,
                    dut.integrator >> 12, fine_before));
    model.div_lost = 1'b0;
    wait_lock(600, cycles);

    // LAGS AROUND THE CAPTURE
    // With the fine code pinned, lags of 4.0 to 5.2 ns must all read +11. Just under 5 ns
    // the PFD's up has already fallen and done is not yet high at the capture, and only
    // up_hold gives the sign.
    settle_status();
    read(AddrFine, value);
    write(AddrIntegrator, {11'd0, value[8:0], 12'd0});
    write(AddrCtrl, CtrlPreset | CtrlPin);
    wait_ctl(4);
    for (int step = 0; step <= 12; step++) begin
      lag = 4.0 + 0.1 * step;
      set_lag(lag);
      wait_ctl(3);
      check(dut.word_q == 5'sd11, $sformatf("lag %0.1f ns reads %0d, expected +11", lag, dut.word_q));
    end

    // A divided edge 3.8 to 2.2 ns ahead of the reference falls in the TDC clear and is
    // lost. The inputs are then those of the lag just under 5 ns less up_hold, and the word
    // must read -9.
    write(AddrCtrl, CtrlPreset);
    wait_lock(600, cycles);
    check(cycles >= 0, "relock after the lags");
    write(AddrCtrl, CtrlPreset | CtrlPin);
    wait_ctl(4);
    set_lead(3.8);
    for (int step = 0; step < 3; step++) begin
      if (step > 0) set_lag(6.2 + 0.8 * step);
      wait_ctl(3);
      check(dut.word_q == -5'sd9 && !tdc_done && !tdc_up,
            $sformatf("edge %0.1f ns ahead, lost in the clear, reads %0d, expected -9",
                      3.8 - 0.8 * step, dut.word_q));
    end
    end_case();
  endtask

  // AMPLITUDE SEARCH
  // The modelled detector is high from swing_code up. The band search runs first with the
  // full tail, then the search at the band found and fine code 256, then the check count.
  task automatic amplitude_run(input string label, input int swing_code, input int stuck,
                               input int expected, input bit high_at_zero, input bit never_reached);
    int          cycles, band;
    logic [31:0] value;

    model_corner("typ");
    model_band(30.5);
    model.swing_code  = swing_code;
    model.swing_stuck = stuck;
    reset_all(2.0, 0.0);
    wait_state(StateWait, 4, cycles);
    check(cycles >= 0 && int'(tail_code) == 15, $sformatf("%s: tail code 15 in the wait", label));
    wait_state(StateBand, 200, cycles);
    check(cycles >= 0, $sformatf("%s: band search after the wait", label));
    wait_ctl(800);
    check(int'(tail_code) == 15, $sformatf("%s: tail code 15 in the band search", label));
    wait_state(StateAmp, 1000, cycles);
    check(cycles >= 0, $sformatf("%s: amplitude search after the band search", label));
    band = int'(dut.u_band_search.coarse);
    wait_ctl(2);
    check(int'(dut.coarse) == band && int'(dut.fine) == 256,
          $sformatf("%s: search at band %0d and fine 256 (coarse %0d, fine %0d)", label, band,
                    dut.coarse, dut.fine));
    wait_state(StateCheck, 60, cycles);
    check(cycles >= 0, $sformatf("%s: check count after the search", label));
    check(int'(tail_code) == expected, $sformatf("%s: tail code %0d, expected %0d", label, tail_code,
                                                 expected));
    settle_status();
    read(AddrStatus, value);
    check(value[6] == high_at_zero && value[7] == never_reached,
          $sformatf("%s: status bits %b%b, expected %b%b", label, value[7], value[6], never_reached,
                    high_at_zero));
    read(AddrEvents, value);
    check(value[EventHighAtZero] == high_at_zero && value[EventNeverReached] == never_reached,
          $sformatf("%s: events", label));
    read(AddrTail, value);
    check(int'(value[11:8]) == expected, $sformatf("%s: TAIL reads the code", label));
    $display("  %s: tail code %0d, high at zero %0d, never reached %0d", label, tail_code,
             dut.amp_high_at_zero, dut.amp_never_reached);
  endtask

  task automatic case_amplitude();
    int cycles;
    bit amp_seen;

    begin_case("amplitude_search");
    amplitude_run("threshold below code 0", 0, -1, 0, 1'b1, 1'b0);
    amplitude_run("threshold between 0 and 1", 1, -1, 1, 1'b0, 1'b0);
    amplitude_run("threshold between 4 and 5", 5, -1, 5, 1'b0, 1'b0);
    amplitude_run("threshold between 7 and 8", 8, -1, 8, 1'b0, 1'b0);
    amplitude_run("threshold between 14 and 15", 15, -1, 15, 1'b0, 1'b0);
    amplitude_run("threshold above code 15", 16, -1, 15, 1'b0, 1'b1);
    amplitude_run("detector stuck high", 7, 1, 0, 1'b1, 1'b0);
    amplitude_run("detector stuck low", 7, 0, 15, 1'b0, 1'b1);

    // Bypass: the code comes from the register, also in the band search.
    model_corner("typ");
    model_band(30.5);
    reset_all(2.0, 0.0);
    write(AddrTail, 32'd11);
    write(AddrCtrl, 32'h08 | 32'h1);
    wait_state(StateBand, 200, cycles);
    check(cycles >= 0 && int'(tail_code) == 11, "bypass: register code in the band search");
    amp_seen = 1'b0;
    for (int k = 0; k < 2000 && int'(dut.state) != StateAcquire; k++) begin
      @(posedge clk_ctl);
      amp_seen |= (int'(dut.state) == StateAmp) || (int'(dut.state) == StateCheck);
    end
    check(int'(dut.state) == StateAcquire && !amp_seen, "bypass: no search and no check count");
    check(int'(tail_code) == 11 && !dut.amp_high_at_zero && !dut.amp_never_reached,
          "bypass forces the register code with no flag");
    end_case();
  endtask

  // CHECK COUNT AFTER THE AMPLITUDE SEARCH
  // The model pushes the frequency by 0.2% per tail unit below 15, so 1.6% at the searched
  // code 7. That is over two counts either way whatever band the search found, and the
  // check must step the band one unit towards 3.2 GHz. Without a push the step must follow
  // the count.
  int check_count;

  always @(posedge clk_ctl) begin
    if (dut.u_band_search.checking_q && dut.u_band_search.cycle_q == 9'd263) begin
      check_count = int'(dut.u_band_search.counted);
    end
  end

  task automatic case_band_check();
    int    cycles, band, length, expected;
    string label;

    begin_case("band_check");
    for (int run = 0; run < 3; run++) begin
      label = run == 0 ? "no push" : (run == 1 ? "push up" : "push down");
      model_corner("typ");
      model_band(30.5);
      model.push = run == 0 ? 0.0 : (run == 1 ? 0.002 : -0.002);
      check_count = -1;
      reset_all(2.0, 0.0);
      wait_state(StateCheck, 2000, cycles);
      check(cycles >= 0, $sformatf("%s: check count reached", label));
      band = int'(dut.coarse);
      for (length = 0; length < 400 && int'(dut.state) == StateCheck; length++) @(posedge clk_ctl);
      wait_ctl(1);
      expected = (check_count > 257 && band < 63) ? band + 1
                 : ((check_count < 255 && band > 0) ? band - 1 : band);
      check(length == 265, $sformatf("%s: check count of %0d cycles", label, length));
      check(int'(dut.coarse) == expected,
            $sformatf("%s: count %0d moves band %0d to %0d, expected %0d", label, check_count, band,
                      dut.coarse, expected));
      if (run == 1) check(check_count > 257 && int'(dut.coarse) == band + 1, "push up: one unit up");
      if (run == 2) check(check_count < 255 && int'(dut.coarse) == band - 1, "push down: one unit down");
      $display("  %s: band %0d, check count %0d, band after the check %0d", label, band, check_count,
               dut.coarse);
    end
    end_case();
  endtask

  // LOSS AND RETURN OF LOCK
  task automatic case_lock_loss();
    int          cycles, coarse_before;
    logic [31:0] value;

    begin_case("lock_loss");
    model_corner("typ");
    model_band(30.4);
    preset_start(30);
    wait_lock(400, cycles);
    wait_state(StateTrack, 100, cycles);
    wait_ctl(200);
    coarse_before = int'(dut.coarse);
    write(AddrEvents, EventsAll);

    // A jump of 40 MHz, beyond what the fine bank holds from here.
    model.f_step = 0.0125;
    for (cycles = 0; cycles < 200 && lock; cycles++) @(posedge clk_ctl);
    check(!lock, $sformatf("lock falls after the jump (%0d cycles)", cycles));
    settle_status();
    read(AddrEvents, value);
    check(value[EventLockLost], "lock loss event");
    check(irq, "interrupt raised");
    wait_lock(3000, cycles);
    check(cycles >= 0, $sformatf("lock returns (%0d cycles)", cycles));
    $display("  lock returned after %0d cycles, coarse %0d to %0d", cycles, coarse_before, dut.coarse);
    check(int'(dut.coarse) - coarse_before >= 3,
          $sformatf("coarse steps from %0d to %0d", coarse_before, dut.coarse));
    wait_ctl(500);
    check(lock, "lock held after the return");
    end_case();
  endtask

  // REGISTERS
  task automatic case_registers();
    logic [31:0] value;
    bit          error;
    logic [7:0]  writable [10];
    logic [31:0] masks [10];
    logic [31:0] resets [10];

    begin_case("registers");
    model_corner("typ");
    model_band(30.5);
    reset_all(2.0, 0.0);

    writable = '{AddrCtrl, AddrIrqEnable, AddrCoarse, AddrIntegrator, AddrRatio, AddrGain,
                 AddrSaturation, AddrLockWindow, AddrTail, AddrEvents};
    masks    = '{32'h3fe, 32'h3ff, 32'h3f, 32'h1fffff, 32'h1fff, 32'hffff, 32'h3f3f, 32'hff,
                 32'hf, 32'h0};
    resets   = '{32'h0, 32'h00f, 32'd32, 32'h100000, 32'd1096, 32'h2828, 32'h2a15, 32'd64,
                 32'd8, 32'h0};

    for (int k = 0; k < 9; k++) begin
      read(writable[k], value);
      check((value & masks[k]) == resets[k], $sformatf("reset value of 0x%02h is 0x%0h (expected 0x%0h)",
                                                       writable[k], value & masks[k], resets[k]));
    end
    // CTRL is left out of the write pass, since its bits would start the controller anew.
    for (int k = 1; k < 9; k++) begin
      write(writable[k], 32'h5a5a5a5a);
      read(writable[k], value);
      check((value & masks[k]) == (32'h5a5a5a5a & masks[k]),
            $sformatf("0x%02h reads back what was written", writable[k]));
      write(writable[k], resets[k]);
    end

    apb_write(AddrStatus, 32'h1, error);
    check(error, "write to STATUS is refused");
    apb_write(AddrFine, 32'h1, error);
    check(error, "write to FINE is refused");
    apb_read(8'h40, value, error);
    check(error, "read of an unmapped address is refused");
    apb_read(8'h02, value, error);
    check(error, "read of an unaligned address is refused");
    end_case();
  endtask

  // BACK-TO-BACK REGISTER WRITES
  // A 250 MHz bus writes settings with no idle cycle between transfers, far faster than the
  // crossing to clk_ctl. Every write must arrive whole and in order, with each restart and
  // peak clear once, and clk_ctl must only copy a bundle that has been still for a clk_ctl
  // cycle.
  localparam int BurstLength = 12;

  logic [7:0]  burst_address [BurstLength];
  logic [31:0] burst_data [BurstLength];
  realtime     bundle_changed = 0;
  int          copies, torn_copies, restarts, peak_clears;

  always @(dut.u_pll_regs.config_q) bundle_changed = $realtime;

  always @(posedge clk_ctl) begin
    if (dut.u_pll_regs.take) begin
      copies++;
      if ($realtime - bundle_changed < 10.0) torn_copies++;
    end
    if (dut.restart) restarts++;
    if (dut.peak_clear) peak_clears++;
  end

  task automatic apb_burst(output int errors);
    errors = 0;
    @(posedge pclk);
    for (int n = 0; n < BurstLength; n++) begin
      #0.2;
      psel    = 1'b1;
      penable = 1'b0;
      pwrite  = 1'b1;
      paddr   = burst_address[n];
      pwdata  = burst_data[n];
      @(posedge pclk);
      #0.2;
      penable = 1'b1;
      for (int k = 0; k < AccessLimit; k++) begin
        @(posedge pclk);
        if (pready) begin
          errors += pslverr;
          break;
        end
        wait_states++;
        if (k == AccessLimit - 1) errors++;
      end
    end
    #0.2;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic case_register_writes();
    int          cycles, errors, waited;
    logic [31:0] value;
    bit          error;

    begin_case("register_writes");
    model_corner("typ");
    model_band(30.4);
    preset_start(30);
    wait_lock(400, cycles);
    pclk_half = 2.0;

    burst_address = '{AddrCtrl, AddrCtrl, AddrMonitor, AddrCoarse, AddrIntegrator, AddrRatio,
                      AddrGain, AddrMonitor, AddrSaturation, AddrLockWindow, AddrTail, AddrCtrl};
    burst_data    = '{CtrlPreset | 32'h1, CtrlPreset | 32'h1, 32'h0, 32'd21, 32'h0aaaaa, 32'd1365,
                      32'h33cc, 32'h0, 32'h1e0f, 32'd24, 32'd9, CtrlPreset | 32'h100};
    wait_states = 0;
    copies      = 0;
    torn_copies = 0;
    restarts    = 0;
    peak_clears = 0;
    apb_burst(errors);
    wait_ctl(8);
    check(errors == 0, $sformatf("%0d of %0d writes refused", errors, BurstLength));
    check(wait_states > 0, "the bus holds a write while the one before it crosses");
    check(copies == BurstLength, $sformatf("%0d copies for %0d writes", copies, BurstLength));
    check(torn_copies == 0, $sformatf("%0d copies of a bundle that had just changed", torn_copies));
    check(restarts == 2 && peak_clears == 2,
          $sformatf("restarts %0d and peak clears %0d, expected 2 each", restarts, peak_clears));
    check(int'(dut.coarse_preset) == 21 && int'(dut.integrator_preset) == 32'h0aaaaa
          && int'(dut.ratio_preset) == 1365 && int'(dut.kp_preset) == 8'hcc
          && int'(dut.ki_preset) == 8'h33 && int'(dut.sat_weight) == 15
          && int'(dut.sat_weight_acq) == 30 && int'(dut.lock_window) == 24
          && int'(dut.tail_force) == 9 && int'(dut.acq_mode) == 1,
          "every setting of the burst reaches clk_ctl");
    $display("  burst of %0d writes: %0d wait states, %0d copies, %0d restarts, %0d peak clears",
             BurstLength, wait_states, copies, restarts, peak_clears);

    // With the reference stopped, one write is taken and waits to cross. The next one is
    // held until the limit and refused, and pclk alone still serves reads and events.
    wait_ctl(50);
    model.stop_reference();
    wait_div(40);
    apb_write_cycle(AddrLockWindow, 32'd16, error);
    check(!error, "first write with the reference stopped is taken");
    wait_states = 0;
    apb_write_cycle(AddrLockWindow, 32'd32, error);
    waited = wait_states;
    check(error && waited >= 255, $sformatf("second write refused after %0d wait states", waited));
    read(AddrStatus, value);
    check(value[2] && !value[0], "status reads with the reference stopped");
    write(AddrEvents, EventsAll);
    read(AddrLockWindow, value);
    check(value[7:0] == 8'd16, "LOCK_WINDOW keeps the write that was taken");
    model.start_reference(2.0);
    wait_ctl(10);
    check(int'(dut.lock_window) == 16, "the held write crosses when the reference returns");
    pclk_half = 8.5;
    end_case();
  endtask

  // MAIN
  string only;

  initial begin
    rst_n   = 1'b0;
    presetn = 1'b0;
    watch_steps = 1'b0;

    // +case=NAME runs one case while debugging.
    if (!$value$plusargs("case=%s", only)) only = "";
    if (only == "" || only == "registers") case_registers();
    if (only == "" || only == "writes") case_register_writes();
    if (only == "" || only == "decode") case_decode();
    if (only == "" || only == "amplitude") case_amplitude();
    if (only == "" || only == "band_check") case_band_check();
    if (only == "" || only == "cold_low") case_cold_start("cold_start_low_band", 61.3);
    if (only == "" || only == "cold_middle") case_cold_start("cold_start_middle_band", 31.6);
    if (only == "" || only == "cold_high") case_cold_start("cold_start_high_band", 1.6);
    if (only == "" || only == "fail") case_calibration_fail();
    if (only == "" || only == "reference") case_reference_loss();
    if (only == "" || only == "monitor") case_monitor_frequency();
    if (only == "" || only == "gain_slow") case_gain_calibration("slow");
    if (only == "" || only == "gain_fast") case_gain_calibration("fast");
    if (only == "" || only == "lock_loss") case_lock_loss();
    if (only == "" || only == "restart") case_divider_restart();
    if (only == "" || only == "acquisition_restart") case_acquisition_restart();
    if (only == "" || only == "ramp") case_drift_ramp();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("monitor_freq_flag = %0d", monitor_freq_flag);
    $display("monitor_ref_flag = %0d", monitor_ref_flag);
    model.finished = 1'b1;
    $finish;
  end

endmodule
