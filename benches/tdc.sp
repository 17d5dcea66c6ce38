tdc_line bench: code edges by bisection over the phase error, lead, done and clear timing

* SUPPLIES
Vtdc vdd_tdc 0 {vdd}
Vdrv vdd 0 {vdd}

* PFD OUTPUTS
* The control block writes the PWL points, one pair of pulses a cycle.
Vup up_src 0 pwl(0 0 1n 0)
Vdn dn_src 0 pwl(0 0 1n 0)
Rup up_src up_in 50
Rdn dn_src dn_in 50
Xup up up_in vdd 0 sg13g2_buf_1
Xdn dn dn_in vdd 0 sg13g2_buf_1

* CAPTURE CLOCK AND ENABLE
Vck ck_src 0 pulse(0 {vdd} 15n 50p 50p 4.95n 10n)
Rck ck_src ck_in 50
Xck clk_ctl ck_in vdd 0 sg13g2_buf_1
Ven en_src 0 pwl(0 0 2n 0 2.05n {vdd})
Ren en_src en_in 50
Xen en en_in vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xtdc vdd_tdc 0 up dn clk_ctl en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 lead done tdc_line

* LOGIC INPUTS
Cq0 q0 0 2f   $ flip-flop D input estimate
Cq1 q1 0 2f   $ flip-flop D input estimate
Cq2 q2 0 2f   $ flip-flop D input estimate
Cq3 q3 0 2f   $ flip-flop D input estimate
Cq4 q4 0 2f   $ flip-flop D input estimate
Cq5 q5 0 2f   $ flip-flop D input estimate
Cq6 q6 0 2f   $ flip-flop D input estimate
Cq7 q7 0 2f   $ flip-flop D input estimate
Cq8 q8 0 2f   $ flip-flop D input estimate
Cq9 q9 0 2f   $ flip-flop D input estimate
Clead lead 0 2f   $ flip-flop D input estimate
Cdone done 0 2f   $ flip-flop D input estimate

.option method=trap reltol=1e-4

.control
* SETTINGS
* Pass 0 runs four conversions far beyond full scale (second edge before
* and after capture) and a 4 ps grid over both signs. Each later pass
* converts once at the middle of every open code-edge bracket, so three
* passes leave every edge inside 0.5 ps.
let period = 10n
let first_edge = 10n
let reset_width = 200p
let edge_time = 50p
let vsupply = @vdrv[dc]
let grid_step = 4p
let grid_points = 31
let passes = 4
let far = vector(4)
let far[0] = -6n
let far[1] = -2n
let far[2] = 2n
let far[3] = 6n
let late = 3n

* RESULTS OF EVERY CONVERSION
let most = 2*grid_points + 4 + 20*(passes - 1)
let all_tdiff = vector(most)
let all_count = vector(most)
let all_lead = vector(most)
let all_done = vector(most)
let used = 0
let edge_low = vector(20)
let edge_high = vector(20)
let hold_least = 1
let margin_least = 1
let power_uw = 0

let pass = 0
while pass < passes
  setplot const

* SWEEP OF THIS PASS
  if pass eq 0
    let cycles = 4 + 2*grid_points
    let tdiff = vector(cycles)
    let n = 0
    while n < cycles
      if n lt 4
        let tdiff[n] = far[n]
      else
        let j = n - 4
        if j lt grid_points
          let tdiff[n] = -(j + 0.5)*grid_step
        else
          let tdiff[n] = (j - grid_points + 0.5)*grid_step
        end
      end
      let n = n + 1
    end
  else
    let cycles = 20
    let tdiff = vector(cycles)
    let m = 0
    while m < 20
      let middle = (edge_low[m] + edge_high[m])/2
      if edge_high[m] gt 1n
        let middle = edge_low[m] + grid_step
      end
      if m lt 10
        let tdiff[m] = middle
      else
        let tdiff[m] = -middle
      end
      let m = m + 1
    end
  end

* STIMULUS
  let up_pwl = vector(2 + 8*cycles)
  let dn_pwl = vector(2 + 8*cycles)
  let up_pwl[1] = 0
  let dn_pwl[1] = 0
  let n = 0
  while n < cycles
    let t_ref = first_edge + n*period
    let t_up = t_ref
    let t_dn = t_ref
    if tdiff[n] gt 0
      let t_dn = t_ref + tdiff[n]
    else
      let t_up = t_ref - tdiff[n]
    end
    let t_fall = t_ref + abs(tdiff[n]) + reset_width
    let i = 2 + 8*n
    let up_pwl[i] = t_up
    let up_pwl[i+1] = 0
    let up_pwl[i+2] = t_up + edge_time
    let up_pwl[i+3] = vsupply
    let up_pwl[i+4] = t_fall
    let up_pwl[i+5] = vsupply
    let up_pwl[i+6] = t_fall + edge_time
    let up_pwl[i+7] = 0
    let dn_pwl[i] = t_dn
    let dn_pwl[i+1] = 0
    let dn_pwl[i+2] = t_dn + edge_time
    let dn_pwl[i+3] = vsupply
    let dn_pwl[i+4] = t_fall
    let dn_pwl[i+5] = vsupply
    let dn_pwl[i+6] = t_fall + edge_time
    let dn_pwl[i+7] = 0
    let n = n + 1
  end
  alter @vup[pwl] = up_pwl
  alter @vdn[pwl] = dn_pwl

* RUN
* The circuit starts from zero with en low, which clears every latch
* before the first edge, so no operating point is needed.
  let t_stop = first_edge + cycles*period + 2n
  save up dn clk_ctl q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 lead done xtdc.clr_b vtdc#branch
  tran 1n $&t_stop uic

* SAMPLE EACH CONVERSION
  let tt = time
  let points = length(tt)
  let vh = vsupply/2
  let moved = 0.1*vsupply
  let n = 0
  while n < cycles
    let t_ref = first_edge + n*period
    let i0 = floor(mean(tt lt (t_ref + 4.9n))*points + 0.5)
    let i1 = floor(mean(tt lt (t_ref + 10.5n))*points + 0.5) - 1
    let seg = tt[$&i0,$&i1]
    let t_clk = vecmin(seg + (v(clk_ctl)[$&i0,$&i1] lt vh))
    let i_cap = floor(mean(tt lt (t_clk + 0.1n))*points + 0.5)
    let changed = 0*seg
    let ones = 0
    let k = 0
    while k < 10
      let level = v(q$&k)[$&i_cap]
      let ones = ones + (level gt vh)
      let changed = changed + (abs(v(q$&k)[$&i0,$&i1] - level) gt moved)
      let k = k + 1
    end
    let level = v(lead)[$&i_cap]
    let lead_now = level gt vh
    let changed = changed + (abs(v(lead)[$&i0,$&i1] - level) gt moved)
    let level = v(done)[$&i_cap]
    let done_now = level gt vh
    let changed = changed + (abs(v(done)[$&i0,$&i1] - level) gt moved)

* A second edge this late is still converting at capture, which is no
* hold hazard of the clear.
    if abs(tdiff[n]) lt late
      let t_change = vecmin(seg + ((changed eq 0) or (seg lt t_clk)))
      if t_change - t_clk lt hold_least
        let hold_least = t_change - t_clk
      end
    end

    let clear_low = v(xtdc.clr_b)[$&i0,$&i1] lt vh
    let t_clear = vecmin(seg + (clear_low eq 0))
    let t_release = vecmin(seg + (clear_low or (seg lt t_clear)))
    let pfd_high = (v(up)[$&i0,$&i1] gt vh) or (v(dn)[$&i0,$&i1] gt vh)
    let t_next = vecmin(seg + ((pfd_high eq 0) or (seg lt t_release)))
    if t_next - t_release lt margin_least
      let margin_least = t_next - t_release
    end

    let all_tdiff[used] = tdiff[n]
    let all_count[used] = ones
    let all_lead[used] = lead_now
    let all_done[used] = done_now
    let used = used + 1
    let n = n + 1
  end

* POWER OVER THE GRID PASS
  if pass eq 0
    let i_first = floor(mean(tt lt first_edge)*points + 0.5)
    let last = points - 1
    let span = tt[$&i_first,$&last]
    let p_supply = -vsupply*i(vtdc)[$&i_first,$&last]
    let steps = length(span) - 1
    let before = steps - 1
    let dt = span[1,$&steps] - span[0,$&before]
    let p_mid = (p_supply[1,$&steps] + p_supply[0,$&before])/2
    let power_uw = 1e6*mean(dt*p_mid)*steps/(span[$&steps] - span[0])
  end

* EDGE BRACKETS FROM EVERY CONVERSION SO FAR
* Bracket m lies between the largest error that gave fewer than m ones
* and the least error that gave m or more, for each sign.
  setplot const
  let valid = vector(most) lt used
  let near = valid and (abs(all_tdiff) lt 1n)
  let magnitude = abs(all_tdiff)
  let positive = near and (all_tdiff gt 0)
  let negative = near and (all_tdiff lt 0)
  let m = 0
  while m < 10
    let below = all_count lt (m + 1)
    let edge_low[m] = vecmax(magnitude*(positive and below))
    let edge_high[m] = vecmin(magnitude + ((positive and (below eq 0)) eq 0))
    let edge_low[m+10] = vecmax(magnitude*(negative and below))
    let edge_high[m+10] = vecmin(magnitude + ((negative and (below eq 0)) eq 0))
    let m = m + 1
  end
  destroy all
  let pass = pass + 1
end

* FIGURES
let edge = (edge_low + edge_high)/2
let monotonic = vecmin(edge_high - edge_low) gt 0
let found = vecmax(edge_high) lt 1
let width = vector(18)
let m = 0
while m < 9
  let width[m] = edge[m+1] - edge[m]
  let width[m+9] = edge[m+11] - edge[m+10]
  let m = m + 1
end
let lead_ok = 1
let done_ok = 1
let n = 0
while n < used
  if all_lead[n] ne (all_tdiff[n] gt 0)
    let lead_ok = 0
  end
  if all_done[n] ne (abs(all_tdiff[n]) lt late)
    let done_ok = 0
  end
  if (abs(all_tdiff[n]) gt 1n) and (abs(all_tdiff[n]) lt late) and (all_count[n] ne 10)
    let monotonic = 0
  end
  let n = n + 1
end

if found
  let step_max_ps = 1e12*vecmax(width)
  let step_mean_ps = 1e12*mean(width)
  let step_min_ps = 1e12*vecmin(width)
  let range_ps = 1e12*edge[9]
  if edge[19] gt edge[9]
    let range_ps = 1e12*edge[19]
  end
  let first_edge_pos_ps = 1e12*edge[0]
  let first_edge_neg_ps = 1e12*edge[10]
  echo "step_max_ps = $&step_max_ps"
  echo "step_mean_ps = $&step_mean_ps"
  echo "step_min_ps = $&step_min_ps"
  echo "range_ps = $&range_ps"
  echo "first_edge_pos_ps = $&first_edge_pos_ps"
  echo "first_edge_neg_ps = $&first_edge_neg_ps"
else
  echo "error: a code edge lies beyond the grid"
end
let hold_ns = 1e9*hold_least
let clear_margin_ns = 1e9*margin_least
echo "lead_ok = $&lead_ok"
echo "done_ok = $&done_ok"
echo "monotonic = $&monotonic"
echo "hold_ns = $&hold_ns"
echo "clear_margin_ns = $&clear_margin_ns"
echo "power_uw = $&power_uw"
echo "conversions = $&used"
.endc
.end
