// Counts divided cycles against the reference, times out a stopped reference and keeps the peak word.
module clock_monitor (
  input  logic              clk_ctl,
  input  logic              clk_div,
  input  logic              rst_n,
  input  logic              clear_n,        // rst_n with the reference timeout

  input  logic              arm,            // frequency windows run while armed
  input  logic              word_valid,
  input  logic signed [4:0] word,
  input  logic              peak_clear,
  input  logic [8:0]        fine,

  output logic [11:0]       div_count,      // divided cycles, clk_ctl domain
  output logic              ref_timeout,    // clk_div domain
  output logic              ref_lost,       // clk_ctl domain, set at once by the timeout
  output logic              freq_flag,
  output logic              clk_good,
  output logic [11:0]       window_count,
  output logic [4:0]        peak,
  output logic              headroom
);

  localparam logic [9:0]  WindowCycles = 10'd1023;   // 1024 reference cycles
  localparam logic [11:0] CountLow     = 12'd1022;
  localparam logic [11:0] CountHigh    = 12'd1026;
  // The toggle reaches the counter three divided edges after clk_ctl, so the timeout
  // rises on the 16th divided edge after the last clk_ctl edge.
  localparam logic [4:0]  TimeoutCount = 5'd13;
  localparam logic [8:0]  FineLow      = 9'd32;
  localparam logic [8:0]  FineHigh     = 9'd479;

  // DIVIDED CLOCK DOMAIN
  // The count crosses in Gray code, one bit changing per divided edge.
  logic [11:0] div_binary_q, div_gray_q;
  logic [11:0] div_binary_next;

  assign div_binary_next = div_binary_q + 12'd1;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      div_binary_q <= 12'd0;
      div_gray_q   <= 12'd0;
    end else begin
      div_binary_q <= div_binary_next;
      div_gray_q   <= div_binary_next ^ (div_binary_next >> 1);
    end
  end

  // REFERENCE TIMEOUT
  logic ref_toggle_q;
  logic toggle_sync, toggle_seen_q;
  logic [4:0] silent_q, silent_d;
  logic timeout_q, timeout_d;

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      ref_toggle_q <= 1'b0;
    end else begin
      ref_toggle_q <= !ref_toggle_q;
    end
  end

  pll_sync u_toggle_sync (
    .clk   (clk_div),
    .rst_n (rst_n),
    .d     (ref_toggle_q),
    .q     (toggle_sync)
  );

  always_comb begin
    if (toggle_sync != toggle_seen_q) begin
      silent_d = 5'd0;
    end else begin
      silent_d = (silent_q == 5'd31) ? silent_q : silent_q + 5'd1;
    end
    timeout_d = (silent_d >= TimeoutCount);
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen_q <= 1'b0;
      silent_q      <= 5'd0;
      timeout_q     <= 1'b0;
    end else begin
      toggle_seen_q <= toggle_sync;
      silent_q      <= silent_d;
      timeout_q     <= timeout_d;
    end
  end

  // present_q is cleared at once by the timeout, so the first clk_ctl edge after the
  // reference returns already sees the loss. By the time the timeout ends, the
  // synchronised copy holds the flop's input low, so the release of its clear cannot
  // make it metastable.
  logic timeout_sync, present_q, lost;

  pll_sync u_timeout_sync (
    .clk   (clk_ctl),
    .rst_n (rst_n),
    .d     (timeout_q),
    .q     (timeout_sync)
  );

  always_ff @(posedge clk_ctl or negedge clear_n) begin
    if (!clear_n) begin
      present_q <= 1'b0;
    end else begin
      present_q <= !timeout_sync;
    end
  end

  assign lost = !present_q || timeout_sync;

  // DIVIDED COUNT IN THE REFERENCE DOMAIN
  logic [11:0] gray_sync;

  pll_sync #(.Width(12)) u_count_sync (
    .clk   (clk_ctl),
    .rst_n (rst_n),
    .d     (div_gray_q),
    .q     (gray_sync)
  );

  for (genvar k = 0; k < 12; k++) begin : g_gray
    assign div_count[k] = ^gray_sync[11:k];
  end

  // FREQUENCY WINDOW
  logic        active_q, active_d;
  logic [9:0]  cycle_q, cycle_d;
  logic [11:0] start_q, start_d;
  logic [11:0] count_q, count_d;
  logic        flag_q, flag_d;
  logic        done_q, done_d;
  logic [11:0] counted;

  assign counted = div_count - start_q;

  always_comb begin
    active_d = active_q;
    cycle_d  = cycle_q;
    start_d  = start_q;
    count_d  = count_q;
    flag_d   = flag_q;
    done_d   = done_q;

    if (!arm || lost) begin
      active_d = 1'b0;
      done_d   = 1'b0;
      flag_d   = 1'b0;
    end else if (!active_q) begin
      active_d = 1'b1;
      start_d  = div_count;
      cycle_d  = 10'd0;
    end else begin
      cycle_d = cycle_q + 10'd1;
      if (cycle_q == WindowCycles) begin
        count_d = counted;
        flag_d  = (counted < CountLow) || (counted > CountHigh);
        done_d  = 1'b1;
        start_d = div_count;
      end
    end
  end

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      active_q <= 1'b0;
      cycle_q  <= 10'd0;
      start_q  <= 12'd0;
      count_q  <= 12'd0;
      flag_q   <= 1'b0;
      done_q   <= 1'b0;
    end else begin
      active_q <= active_d;
      cycle_q  <= cycle_d;
      start_q  <= start_d;
      count_q  <= count_d;
      flag_q   <= flag_d;
      done_q   <= done_d;
    end
  end

  // The clear of clk_good can end at any time against clk_ctl. Its next state is low
  // whenever the reference is lost, so the flop cannot go metastable on the release.
  logic clk_good_q;

  always_ff @(posedge clk_ctl or negedge clear_n) begin
    if (!clear_n) begin
      clk_good_q <= 1'b0;
    end else begin
      clk_good_q <= arm && !lost && done_d && !flag_d;
    end
  end

  // PEAK WORD AND HEADROOM
  logic [4:0] peak_q, magnitude;
  logic       headroom_q;

  assign magnitude = word[4] ? 5'(-word) : 5'(word);

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      peak_q     <= 5'd0;
      headroom_q <= 1'b0;
    end else begin
      if (peak_clear) begin
        peak_q <= 5'd0;
      end else if (arm && word_valid && magnitude > peak_q) begin
        peak_q <= magnitude;
      end
      headroom_q <= arm && (fine < FineLow || fine > FineHigh);
    end
  end

  assign ref_timeout  = timeout_q;
  assign ref_lost     = lost;
  assign freq_flag    = flag_q;
  assign clk_good     = clk_good_q;
  assign window_count = count_q;
  assign peak         = peak_q;
  assign headroom     = headroom_q;

endmodule
