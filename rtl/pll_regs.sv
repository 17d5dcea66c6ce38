// APB register block on pclk, with the crossings of settings and status to and from clk_ctl.
module pll_regs #(
  parameter logic [9:0]  CtrlReset         = 10'd0,
  parameter logic [5:0]  CoarseReset       = 6'd32,
  parameter logic [20:0] IntegratorReset   = 21'h100000,   // 256.0
  parameter logic [12:0] RatioReset        = 13'd1096,     // 68.5
  parameter logic [7:0]  KpReset           = 8'd40,
  parameter logic [7:0]  KiReset           = 8'd40,
  parameter logic [5:0]  SatWeightReset    = 6'd21,
  parameter logic [5:0]  SatWeightAcqReset = 6'd42,
  parameter logic [7:0]  LockWindowReset   = 8'd64,
  parameter logic [3:0]  TailReset         = 4'd8,
  parameter logic [9:0]  IrqEnableReset    = 10'h00f
) (
  // APB
  input  logic              pclk,
  input  logic              presetn,
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [7:0]        paddr,
  input  logic [31:0]       pwdata,
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,
  output logic              irq,

  // Settings, clk_ctl domain
  input  logic              clk_ctl,
  input  logic              rst_n,
  output logic              pin,
  output logic              skip_wait,
  output logic              amp_bypass,
  output logic              band_bypass,
  output logic              ratio_bypass,
  output logic              gain_bypass,
  output logic              track_off,
  output logic [1:0]        acq_mode,
  output logic [5:0]        coarse_preset,
  output logic [20:0]       integrator_preset,
  output logic [12:0]       ratio_preset,
  output logic [7:0]        kp_preset,
  output logic [7:0]        ki_preset,
  output logic [5:0]        sat_weight,
  output logic [5:0]        sat_weight_acq,
  output logic [7:0]        lock_window,
  output logic [3:0]        tail_force,
  output logic              restart,        // one clk_ctl cycle
  output logic              peak_clear,     // one clk_ctl cycle

  // Live levels from any domain
  input  logic              lock,
  input  logic              clk_good,
  input  logic              ref_timeout,

  // Status, clk_ctl domain
  input  logic [3:0]        state,
  input  logic [5:0]        coarse,
  input  logic [8:0]        fine,
  input  logic signed [4:0] word,
  input  logic [12:0]       ratio,
  input  logic [7:0]        kp,
  input  logic [7:0]        ki,
  input  logic [3:0]        tail,
  input  logic [11:0]       window_count,
  input  logic [4:0]        peak,
  input  logic              fail,
  input  logic              freq_flag,
  input  logic              headroom,
  input  logic              ratio_reject,
  input  logic              gain_reject,
  input  logic              amp_high_at_zero,
  input  logic              amp_never_reached,
  input  logic              band_limit
);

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

  typedef struct packed {
    logic [9:1]  ctrl;
    logic [5:0]  coarse;
    logic [20:0] integrator;
    logic [12:0] ratio;
    logic [7:0]  kp;
    logic [7:0]  ki;
    logic [5:0]  sat_weight;
    logic [5:0]  sat_weight_acq;
    logic [7:0]  lock_window;
    logic [3:0]  tail;
  } config_t;

  typedef struct packed {
    logic [3:0]  state;
    logic [5:0]  coarse;
    logic [8:0]  fine;
    logic [4:0]  word;
    logic [12:0] ratio;
    logic [7:0]  kp;
    logic [7:0]  ki;
    logic [3:0]  tail;
    logic [11:0] window_count;
    logic [4:0]  peak;
    logic [7:0]  flags;      // band limit, amp never reached, amp high at zero, gain reject,
                             // ratio reject, headroom, freq, fail
  } status_t;

  localparam config_t ConfigReset = {CtrlReset[9:1], CoarseReset, IntegratorReset, RatioReset,
                                      KpReset, KiReset, SatWeightReset, SatWeightAcqReset,
                                      LockWindowReset, TailReset};

  localparam logic [7:0] WaitLimit = 8'd255;   // bus cycles a setting write may wait

  // APB DECODE
  logic setup, access_write;
  logic known, read_only, crosses;

  assign setup        = psel && !penable;
  assign access_write = psel && penable && pwrite && pready && !pslverr;

  always_comb begin
    known     = 1'b1;
    read_only = 1'b0;
    crosses   = 1'b1;
    unique case (paddr)
      AddrCtrl, AddrCoarse, AddrIntegrator, AddrRatio, AddrGain, AddrSaturation,
      AddrLockWindow, AddrTail, AddrMonitor: ;
      AddrEvents, AddrIrqEnable: crosses = 1'b0;
      AddrStatus, AddrFine: begin
        read_only = 1'b1;
        crosses   = 1'b0;
      end
      default: begin
        known   = 1'b0;
        crosses = 1'b0;
      end
    endcase
  end

  // SETTINGS, PCLK DOMAIN
  // Every write of a setting flips the toggle, and its commands (restart, peak clear) ride
  // with the bundle.
  config_t    config_q;
  logic [1:0] command_q;      // peak clear, restart
  logic [9:0] irq_enable_q;
  logic       write_toggle_q;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      config_q       <= ConfigReset;
      command_q      <= 2'b00;
      irq_enable_q   <= IrqEnableReset;
      write_toggle_q <= 1'b0;
    end else if (access_write) begin
      if (crosses) begin
        write_toggle_q <= !write_toggle_q;
        command_q      <= {paddr == AddrMonitor, paddr == AddrCtrl && pwdata[0]};
      end
      unique case (paddr)
        AddrCtrl:       config_q.ctrl       <= pwdata[9:1];
        AddrIrqEnable:  irq_enable_q        <= pwdata[9:0];
        AddrCoarse:     config_q.coarse     <= pwdata[5:0];
        AddrIntegrator: config_q.integrator <= pwdata[20:0];
        AddrRatio:      config_q.ratio      <= pwdata[12:0];
        AddrGain: begin
          config_q.kp <= pwdata[7:0];
          config_q.ki <= pwdata[15:8];
        end
        AddrSaturation: begin
          config_q.sat_weight     <= pwdata[5:0];
          config_q.sat_weight_acq <= pwdata[13:8];
        end
        AddrLockWindow: config_q.lock_window <= pwdata[7:0];
        AddrTail:       config_q.tail        <= pwdata[3:0];
        default: ;
      endcase
    end
  end

  // SETTINGS, CLK_CTL DOMAIN
  // The bundle is copied once its toggle has crossed, and the copy answers with the
  // toggle's level. The bus holds the next setting write until the answer is back, so the
  // bundle is still whenever clk_ctl copies it. Restart and peak clear follow the copy by
  // one cycle, from flops, because take fans out to the whole bundle.
  logic    write_sync, copied_q, copied_sync, take, crossing;
  logic    restart_q, peak_clear_q;
  config_t config_ctl_q;

  pll_sync u_write_sync (
    .clk   (clk_ctl),
    .rst_n (rst_n),
    .d     (write_toggle_q),
    .q     (write_sync)
  );

  assign take = write_sync != copied_q;

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      copied_q     <= 1'b0;
      restart_q    <= 1'b0;
      peak_clear_q <= 1'b0;
      config_ctl_q <= ConfigReset;
    end else begin
      copied_q     <= write_sync;
      restart_q    <= take && command_q[0];
      peak_clear_q <= take && command_q[1];
      if (take) begin
        config_ctl_q <= config_q;
      end
    end
  end

  pll_sync u_copied_sync (
    .clk   (pclk),
    .rst_n (presetn),
    .d     (copied_q),
    .q     (copied_sync)
  );

  assign crossing          = write_toggle_q != copied_sync;
  assign restart           = restart_q;
  assign peak_clear        = peak_clear_q;
  assign pin               = config_ctl_q.ctrl[1];
  assign skip_wait         = config_ctl_q.ctrl[2];
  assign amp_bypass        = config_ctl_q.ctrl[3];
  assign band_bypass       = config_ctl_q.ctrl[4];
  assign ratio_bypass      = config_ctl_q.ctrl[5];
  assign gain_bypass       = config_ctl_q.ctrl[6];
  assign track_off         = config_ctl_q.ctrl[7];
  assign acq_mode          = config_ctl_q.ctrl[9:8];
  assign coarse_preset     = config_ctl_q.coarse;
  assign integrator_preset = config_ctl_q.integrator;
  assign ratio_preset      = config_ctl_q.ratio;
  assign kp_preset         = config_ctl_q.kp;
  assign ki_preset         = config_ctl_q.ki;
  assign sat_weight        = config_ctl_q.sat_weight;
  assign sat_weight_acq    = config_ctl_q.sat_weight_acq;
  assign lock_window       = config_ctl_q.lock_window;
  assign tail_force        = config_ctl_q.tail;

  // STATUS SNAPSHOT
  // clk_ctl takes a snapshot when a request toggle arrives and answers with its own
  // toggle. pclk copies the snapshot once the answer has crossed and asks again, so the
  // snapshot is still while it is copied. With the reference stopped the copy keeps the
  // last snapshot.
  logic    request_q, request_sync;
  logic    answer_q, answer_sync;
  status_t snapshot_q, status_live, copy_q;
  logic [7:0] flags_rose_q;

  assign status_live = {state, coarse, fine, word, ratio, kp, ki, tail, window_count, peak,
                        band_limit, amp_never_reached, amp_high_at_zero, gain_reject, ratio_reject,
                        headroom, freq_flag, fail};

  pll_sync u_request_sync (
    .clk   (clk_ctl),
    .rst_n (rst_n),
    .d     (request_q),
    .q     (request_sync)
  );

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      answer_q   <= 1'b0;
      snapshot_q <= '0;
    end else if (request_sync != answer_q) begin
      answer_q   <= request_sync;
      snapshot_q <= status_live;
    end
  end

  pll_sync u_answer_sync (
    .clk   (pclk),
    .rst_n (presetn),
    .d     (answer_q),
    .q     (answer_sync)
  );

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      request_q    <= 1'b0;
      copy_q       <= '0;
      flags_rose_q <= '0;
    end else if (answer_sync == request_q) begin
      request_q    <= !request_q;
      copy_q       <= snapshot_q;
      flags_rose_q <= snapshot_q.flags & ~copy_q.flags;
    end else begin
      flags_rose_q <= '0;
    end
  end

  // LIVE LEVELS
  logic lock_sync, clk_good_sync, timeout_sync;
  logic lock_prev_q, timeout_prev_q;

  pll_sync #(.Width(3)) u_level_sync (
    .clk   (pclk),
    .rst_n (presetn),
    .d     ({lock, clk_good, ref_timeout}),
    .q     ({lock_sync, clk_good_sync, timeout_sync})
  );

  // EVENTS
  logic [9:0] events_q, events_d, raised;
  logic       irq_q;

  assign raised = {flags_rose_q[7:2], flags_rose_q[0], flags_rose_q[1],
                   timeout_sync && !timeout_prev_q, lock_prev_q && !lock_sync};

  always_comb begin
    events_d = events_q;
    if (access_write && paddr == AddrEvents) begin
      events_d = events_q & ~pwdata[9:0];
    end
    events_d = events_d | raised;
  end

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      lock_prev_q    <= 1'b0;
      timeout_prev_q <= 1'b0;
      events_q       <= '0;
      irq_q          <= 1'b0;
    end else begin
      lock_prev_q    <= lock_sync;
      timeout_prev_q <= timeout_sync;
      events_q       <= events_d;
      irq_q          <= |(events_d & irq_enable_q);
    end
  end

  // READ DATA
  logic [31:0] read_value;

  always_comb begin
    read_value = '0;
    unique case (paddr)
      AddrCtrl:       read_value[9:1]   = config_q.ctrl;
      AddrStatus: begin
        read_value[0]    = lock_sync;
        read_value[1]    = clk_good_sync;
        read_value[2]    = timeout_sync;
        read_value[3]    = copy_q.flags[1];
        read_value[4]    = copy_q.flags[0];
        read_value[5]    = copy_q.flags[2];
        read_value[6]    = copy_q.flags[5];
        read_value[7]    = copy_q.flags[6];
        read_value[11:8] = copy_q.state;
      end
      AddrEvents:     read_value[9:0]   = events_q;
      AddrIrqEnable:  read_value[9:0]   = irq_enable_q;
      AddrCoarse: begin
        read_value[5:0]   = config_q.coarse;
        read_value[21:16] = copy_q.coarse;
      end
      AddrIntegrator: read_value[20:0]  = config_q.integrator;
      AddrFine: begin
        read_value[8:0]   = copy_q.fine;
        read_value[20:16] = copy_q.word;
      end
      AddrRatio: begin
        read_value[12:0]  = config_q.ratio;
        read_value[28:16] = copy_q.ratio;
      end
      AddrGain: begin
        read_value[7:0]   = config_q.kp;
        read_value[15:8]  = config_q.ki;
        read_value[23:16] = copy_q.kp;
        read_value[31:24] = copy_q.ki;
      end
      AddrSaturation: begin
        read_value[5:0]  = config_q.sat_weight;
        read_value[13:8] = config_q.sat_weight_acq;
      end
      AddrLockWindow: read_value[7:0]   = config_q.lock_window;
      AddrTail: begin
        read_value[3:0]  = config_q.tail;
        read_value[11:8] = copy_q.tail;
      end
      AddrMonitor: begin
        read_value[11:0]  = copy_q.window_count;
        read_value[20:16] = copy_q.peak;
      end
      default: ;
    endcase
  end

  // Upper data bits have no register behind them.
  logic unused_pwdata;

  assign unused_pwdata = ^pwdata[31:21];

  // APB RESPONSE
  // The response is registered in the setup phase, so every bus output comes from a flop
  // and an access that need not wait has no wait state. A setting write waits while the
  // one before it is crossing. After WaitLimit bus cycles it ends with pslverr and is
  // dropped, so that a stopped reference cannot hang the bus.
  logic [31:0] prdata_q;
  logic        pready_q, pslverr_q;
  logic        holding_q;
  logic [7:0]  wait_count_q;
  logic        fault;

  assign fault = !known || (pwrite && read_only);

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      prdata_q     <= '0;
      pready_q     <= 1'b0;
      pslverr_q    <= 1'b0;
      holding_q    <= 1'b0;
      wait_count_q <= 8'd0;
    end else begin
      pready_q  <= 1'b0;
      pslverr_q <= 1'b0;
      if (setup) begin
        if (pwrite && crosses && crossing) begin
          holding_q    <= 1'b1;
          wait_count_q <= 8'd0;
        end else begin
          pready_q  <= 1'b1;
          pslverr_q <= fault;
        end
        if (!pwrite) begin
          prdata_q <= read_value;
        end
      end else if (holding_q) begin
        wait_count_q <= wait_count_q + 8'd1;
        if (!crossing || wait_count_q == WaitLimit) begin
          holding_q <= 1'b0;
          pready_q  <= 1'b1;
          pslverr_q <= crossing;
        end
      end
    end
  end

  assign prdata  = prdata_q;
  assign pready  = pready_q;
  assign pslverr = pslverr_q;
  assign irq     = irq_q;

endmodule
