// Holds the coarse code, learns the coarse-to-fine ratio R and re-bands the DCO as the fine code drifts.
module drift_tracker #(
  parameter logic [5:0] CoarseReset = 6'd32
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               coarse_load,
  input  logic [5:0]         coarse_in,
  input  logic               ratio_load,
  input  logic [12:0]        ratio_in,      // fine LSB per coarse unit, 4 fraction bits

  input  logic               learn_start,
  input  logic               abort,
  input  logic               rail_enable,   // acquisition: step once a rail has held 64 cycles
  input  logic               track_enable,  // tracking: step when fine passes 3/4 or 1/4

  input  logic [20:0]        integrator,    // fine LSB, 12 fraction bits
  input  logic [8:0]         fine,

  output logic [5:0]         coarse,
  output logic [5:0]         coarse_next,
  output logic               offset_load,
  output logic signed [13:0] offset,        // fine LSB, 4 fraction bits
  output logic [12:0]        ratio,
  output logic               learn_done,    // one cycle
  output logic               learn_reject,  // level, the last learning was discarded
  output logic               rail_stuck,    // one cycle, a rail needs a step past either end
  output logic               track_limit    // level, a step is due at either end of the bank
);

  // Means are sums of the fine code over 64 cycles, in 1/64 LSB. The fine code is what
  // the DCO receives, and the loop dithers it, so its mean is the code that holds the
  // frequency. The integrator alone would settle with the PI zero, 32 cycles under
  // acquisition gains.
  localparam logic [20:0] IntegralMax  = 21'(511 << 12);
  localparam logic [14:0] UpperQuarter = 15'(384 * 64);
  localparam logic [14:0] LowerQuarter = 15'(128 * 64);
  localparam logic [14:0] Middle       = 15'(256 * 64);
  localparam logic [6:0]  RailCycles   = 7'd64;
  localparam logic [5:0]  SettleCycles = 6'd32;

  typedef enum logic [3:0] {
    DtIdle,
    DtLearnBase,
    DtLearnDecide,
    DtLearnSettle,
    DtLearnMeasure,
    DtReturnDecide,
    DtReturnSettle,
    DtReturnMeasure,
    DtLearnFinish,
    DtTrackBlock,
    DtTrackDecide,
    DtTrackSettle
  } phase_e;

  phase_e      phase_q, phase_d;
  logic [5:0]  coarse_q, coarse_d;
  logic [12:0] ratio_q, ratio_d;
  logic [5:0]  count_q, count_d;
  logic [14:0] sum_q, sum_d;
  logic [14:0] window_q, window_d;      // last complete sum
  logic [14:0] base_q, base_d;          // sum before the step
  logic [14:0] stepped_q, stepped_d;    // sum after the first learning step
  logic        up_q, up_d;              // the step raises the coarse code and the fine code
  logic        touched_q, touched_d;    // a rail was touched since the measurement began
  logic        after_step_q, after_step_d;
  logic        pending_q, pending_d;    // a step waits for the next edge
  logic        pending_up_q, pending_up_d;
  logic [12:0] pending_ratio_q, pending_ratio_d;
  logic [6:0]  rail_count_q, rail_count_d;
  logic        rail_high_q, rail_high_d;
  logic        reject_q, reject_d;
  logic        done_q, done_d;
  logic        stuck_q, stuck_d;
  logic        limit_q, limit_d;

  // MEASUREMENT
  logic        upper_rail, lower_rail, at_rail;
  logic [14:0] sum_next;

  assign upper_rail = (integrator == IntegralMax);
  assign lower_rail = (integrator == 21'd0);
  assign at_rail    = upper_rail || lower_rail || (fine == 9'd0) || (fine == 9'd511);
  assign sum_next   = sum_q + {6'd0, fine};

  // Difference of two sums as R, in 4 fraction bits, with the direction of the step.
  function automatic logic signed [16:0] ratio_of(input logic [14:0] first, input logic [14:0] second,
                                                 input logic up);
    logic signed [16:0] difference;
    difference = $signed({2'b00, second}) - $signed({2'b00, first});
    difference = (difference + 17'sd2) >>> 2;
    return up ? difference : -difference;
  endfunction

  logic signed [16:0] measured_first, measured_return, measured_track;
  logic               first_ok, return_ok, track_ok;
  logic [12:0]        ratio_half;

  assign measured_first  = ratio_of(base_q, window_q, up_q);
  assign measured_return = ratio_of(window_q, stepped_q, up_q);
  assign measured_track  = ratio_of(base_q, window_q, up_q);
  assign ratio_half      = ratio_q >> 1;

  assign first_ok  = (measured_first > 0) && (measured_first < 17'sd8192);
  assign return_ok = !touched_q && (measured_return > 0) && (measured_return < 17'sd8192);
  assign track_ok  = !touched_q
                     && (measured_track > $signed({4'd0, ratio_q - ratio_half}))
                     && (measured_track < $signed({4'd0, ratio_q}) + $signed({4'd0, ratio_half}));

  // NEXT STATE
  always_comb begin
    phase_d         = phase_q;
    coarse_d        = coarse_q;
    ratio_d         = ratio_q;
    count_d         = count_q + 6'd1;
    sum_d           = sum_next;
    window_d        = window_q;
    base_d          = base_q;
    stepped_d       = stepped_q;
    up_d            = up_q;
    touched_d       = touched_q || at_rail;
    after_step_d    = after_step_q;
    pending_d       = 1'b0;
    pending_up_d    = pending_up_q;
    pending_ratio_d = pending_ratio_q;
    rail_count_d    = 7'd0;
    rail_high_d     = rail_high_q;
    reject_d        = reject_q;
    done_d          = 1'b0;
    stuck_d         = 1'b0;
    limit_d         = limit_q;

    if (ratio_load) begin
      ratio_d = ratio_in;
    end

    // A pending step and its fine offset are written on this edge.
    if (pending_q) begin
      coarse_d = pending_up_q ? coarse_q + 6'd1 : coarse_q - 6'd1;
    end

    unique case (phase_q)
      DtIdle: begin
        count_d = 6'd0;
        sum_d   = '0;
        if (learn_start) begin
          phase_d   = DtLearnBase;
          touched_d = at_rail;
        end else if (track_enable) begin
          phase_d      = DtTrackBlock;
          after_step_d = 1'b0;
          touched_d    = at_rail;
        end else if (rail_enable && !pending_q && (upper_rail || lower_rail)) begin
          rail_count_d = (rail_high_q == upper_rail) ? rail_count_q + 7'd1 : 7'd1;
          rail_high_d  = upper_rail;
          if (rail_count_d == RailCycles) begin
            rail_count_d = 7'd0;
            if ((upper_rail && coarse_q == 6'd0) || (lower_rail && coarse_q == 6'd63)) begin
              stuck_d = 1'b1;
            end else begin
              pending_d       = 1'b1;
              pending_up_d    = lower_rail;
              pending_ratio_d = ratio_q;
            end
          end
        end
      end

      // Learning: the mean before, a step towards mid-range with the design value as its
      // offset, the mean after, a step back with the first result as its offset, and the
      // mean after that. The second result is kept.
      DtLearnBase: begin
        if (count_q == 6'd63) begin
          window_d = sum_next;
          phase_d  = DtLearnDecide;
        end
      end
      DtLearnDecide: begin
        base_d          = window_q;
        up_d            = (coarse_q == 6'd0) || ((coarse_q != 6'd63) && (window_q < Middle));
        pending_d       = 1'b1;
        pending_up_d    = up_d;
        pending_ratio_d = ratio_q;
        phase_d         = DtLearnSettle;
        count_d         = 6'd0;
      end
      DtLearnSettle: begin
        if (count_q == SettleCycles - 6'd1) begin
          phase_d = DtLearnMeasure;
          count_d = 6'd0;
          sum_d   = '0;
        end
      end
      DtLearnMeasure: begin
        if (count_q == 6'd63) begin
          window_d = sum_next;
          phase_d  = DtReturnDecide;
        end
      end
      DtReturnDecide: begin
        stepped_d       = window_q;
        pending_d       = 1'b1;
        pending_up_d    = !up_q;
        pending_ratio_d = first_ok ? measured_first[12:0] : ratio_q;
        phase_d         = DtReturnSettle;
        count_d         = 6'd0;
      end
      DtReturnSettle: begin
        if (count_q == SettleCycles - 6'd1) begin
          phase_d = DtReturnMeasure;
          count_d = 6'd0;
          sum_d   = '0;
        end
      end
      DtReturnMeasure: begin
        if (count_q == 6'd63) begin
          window_d = sum_next;
          phase_d  = DtLearnFinish;
        end
      end
      DtLearnFinish: begin
        reject_d = !return_ok;
        if (return_ok) begin
          ratio_d = measured_return[12:0];
        end
        done_d  = 1'b1;
        phase_d = DtIdle;
      end

      // Tracking: contiguous 64-cycle means. A mean past 3/4 or 1/4 steps the coarse bank
      // towards mid-range with R as the offset, and the first mean after the settling
      // refines R.
      DtTrackBlock: begin
        if (count_q == 6'd63) begin
          window_d = sum_next;
          phase_d  = DtTrackDecide;
        end
      end
      DtTrackDecide: begin
        count_d      = 6'd0;
        sum_d        = '0;
        phase_d      = DtTrackBlock;
        after_step_d = 1'b0;
        touched_d    = at_rail;
        base_d       = window_q;
        if (after_step_q && track_ok) begin
          ratio_d = measured_track[12:0];
        end
        if (window_q > UpperQuarter || window_q < LowerQuarter) begin
          up_d = (window_q < LowerQuarter);
          if ((up_d && coarse_q == 6'd63) || (!up_d && coarse_q == 6'd0)) begin
            limit_d = 1'b1;
          end else begin
            limit_d         = 1'b0;
            pending_d       = 1'b1;
            pending_up_d    = up_d;
            pending_ratio_d = ratio_d;
            after_step_d    = 1'b1;
            phase_d         = DtTrackSettle;
          end
        end else begin
          limit_d = 1'b0;
        end
      end
      DtTrackSettle: begin
        if (count_q == SettleCycles - 6'd1) begin
          phase_d = DtTrackBlock;
          count_d = 6'd0;
          sum_d   = '0;
        end
      end
      default: phase_d = DtIdle;
    endcase

    if (abort || (!track_enable && (phase_q == DtTrackBlock || phase_q == DtTrackDecide
                                    || phase_q == DtTrackSettle))) begin
      phase_d   = DtIdle;
      pending_d = 1'b0;
    end

    if (coarse_load) begin
      coarse_d  = coarse_in;
      pending_d = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_q         <= DtIdle;
      coarse_q        <= CoarseReset;
      ratio_q         <= 13'd0;
      count_q         <= 6'd0;
      sum_q           <= '0;
      window_q        <= '0;
      base_q          <= '0;
      stepped_q       <= '0;
      up_q            <= 1'b0;
      touched_q       <= 1'b0;
      after_step_q    <= 1'b0;
      pending_q       <= 1'b0;
      pending_up_q    <= 1'b0;
      pending_ratio_q <= 13'd0;
      rail_count_q    <= 7'd0;
      rail_high_q     <= 1'b0;
      reject_q        <= 1'b0;
      done_q          <= 1'b0;
      stuck_q         <= 1'b0;
      limit_q         <= 1'b0;
    end else begin
      phase_q         <= phase_d;
      coarse_q        <= coarse_d;
      ratio_q         <= ratio_d;
      count_q         <= count_d;
      sum_q           <= sum_d;
      window_q        <= window_d;
      base_q          <= base_d;
      stepped_q       <= stepped_d;
      up_q            <= up_d;
      touched_q       <= touched_d;
      after_step_q    <= after_step_d;
      pending_q       <= pending_d;
      pending_up_q    <= pending_up_d;
      pending_ratio_q <= pending_ratio_d;
      rail_count_q    <= rail_count_d;
      rail_high_q     <= rail_high_d;
      reject_q        <= reject_d;
      done_q          <= done_d;
      stuck_q         <= stuck_d;
      limit_q         <= limit_d;
    end
  end

  // OFFSET
  // Coarse up lowers the frequency, so the fine code must rise by R. The offset is not
  // gated by a coarse load, to keep the state decode off the filter's sums. The sequencer
  // loads the coarse code only with a filter preset, which the filter takes first.
  logic signed [13:0] step_offset;

  assign step_offset = $signed({1'b0, pending_ratio_q});

  assign offset_load  = pending_q;
  assign offset       = pending_up_q ? step_offset : -step_offset;

  assign coarse       = coarse_q;
  assign coarse_next  = coarse_d;
  assign ratio        = ratio_q;
  assign learn_done   = done_q;
  assign learn_reject = reject_q;
  assign rail_stuck   = stuck_q;
  assign track_limit  = limit_q;

endmodule
