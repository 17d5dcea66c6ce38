divider chain and clock output buffer driven as by the DCO
.include circuits/div_chain.sp
.options method=trap
.param fin=3.2e9
.param swing=0.30
.param t_rst=4.2n

* SUPPLIES
Vdiv vdd_div 0 {vdd}
Vout vdd_out 0 {vdd}
Vlog vdd_log 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vhalf half 0 {vdd/2}

* DCO OUTPUT
* Least DCO swing a side that the buffers are designed for, at vdd/2, 50 ohm a side
Vdcop dcop 0 sin({vdd/2} {swing} {fin} 0 0 0)
Vdcon dcon 0 sin({vdd/2} {swing} {fin} 0 0 180)
Rdcop dcop inp 50
Rdcon dcon inn 50
Cwinp inp 0 15f   $ wire estimate, 60 um of Metal5 from the DCO
Cwinn inn 0 15f   $ wire estimate

* BIAS
Xbias vdd_bias 0 bias_en itail ibias_div ibias_buf ibias_out bias
Xbuf_bias_en bias_en vdd_log vdd_log 0 sg13g2_buf_1   $ enable held high from the logic
XMtail itail itail 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u   $ DCO tail diode

* RESET FROM THE LOGIC
Vrst rst_logic 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+100p} 0)
Xrstbuf rst rst_logic vdd_log 0 sg13g2_buf_1

* DEVICES UNDER TEST
Xdiv vdd_div 0 inp inn rst div ibias_div ibias_buf div_chain
Xout vdd_out 0 inp inn clk_out ibias_out cml2cmos

* LOADS
* div clocks a kit flip-flop in the PFD and one in the logic
Xpfd pfd_q pfd_qn div vdd_log vdd_log vdd_log 0 sg13g2_dfrbp_1
Xctl ctl_q ctl_qn div vdd_log vdd_log vdd_log 0 sg13g2_dfrbp_1
Cwdiv div 0 10f   $ wire estimate, div to the PFD and the logic
Cclk clk_out 0 200f
Cwout clk_out 0 10f   $ wire estimate

.control
set num_threads=1

* RELEASE TIME
* The phase of clk16 against the input depends on the corner and on the state the CML
* halver starts in. A short run finds it, so that rst falls half a clk16 period after a
* rising edge and the restart count is never decided by a race. The 140 ps cover half the
* PWL edge and the kit buffer.
tran 5p 4n 0 5p
let vh = v(half)[0]
meas tran t_clk16_edge when v(xdiv.clk16)=$&vh rise=last
let t_rst_new = t_clk16_edge + 0.9375e-9 - 140e-12
alterparam t_rst = $&t_rst_new
reset

* NOMINAL RUN AT 3.2 GHZ
tran 5p 32n 0 5p
let vh = v(half)[0]
let fin_hz = 3.2e9

* DIVIDED PERIOD
meas tran t_release when v(rst)=$&vh fall=1
meas tran t_div1 when v(div)=$&vh rise=1
meas tran t_div2 when v(div)=$&vh rise=2
meas tran t_div3 when v(div)=$&vh rise=3
let div_period_ns = 1e9*(t_div3 - t_div1)/2
let div_count = div_period_ns*1e-9*fin_hz
echo "div_period_ns = $&div_period_ns"
echo "div_count = $&div_count"

* RESTART COUNT
* Rising edges of clk16 after the release, up to the div edge. The count is right while the
* ripple through the four halvers stays under one clk16 period.
let clk16_high = v(xdiv.clk16) gt vh
let points = length(clk16_high)
let last = points - 1
let before = clk16_high[0,last-1]
let after = clk16_high[1,last]
let t_after = time[1,last]
let edges = (after - before) gt 0.5
let window = (t_after gt t_release) and (t_after le t_div1)
let restart_cycles = mean(edges*window)*length(edges)
echo "restart_cycles = $&restart_cycles"

* DUTY OVER EIGHT CYCLES
meas tran to_r1 when v(clk_out)=$&vh rise=1 td=$&t_div2
meas tran to_f1 when v(clk_out)=$&vh fall=1 td=$&to_r1
meas tran to_r9 when v(clk_out)=$&vh rise=9 td=$&t_div2
let duty_out_pct = 100*(to_f1 - to_r1)/((to_r9 - to_r1)/8)
echo "duty_out_pct = $&duty_out_pct"
meas tran tc_r1 when v(xdiv.clk16)=$&vh rise=1 td=$&t_div2
meas tran tc_f1 when v(xdiv.clk16)=$&vh fall=1 td=$&tc_r1
meas tran tc_r9 when v(xdiv.clk16)=$&vh rise=9 td=$&t_div2
let duty_div16_pct = 100*(tc_f1 - tc_r1)/((tc_r9 - tc_r1)/8)
echo "duty_div16_pct = $&duty_div16_pct"

* POWER OVER ONE DIVIDED PERIOD
let p_div = -v(vdd_div)*i(vdiv)
let p_out = -v(vdd_out)*i(vout)
meas tran p_div_avg avg p_div from=$&t_div2 to=$&t_div3
meas tran p_out_avg avg p_out from=$&t_div2 to=$&t_div3
let power_div_mw = 1e3*p_div_avg
let power_out_mw = 1e3*p_out_avg
echo "power_div_mw = $&power_div_mw"
echo "power_out_mw = $&power_out_mw"

* TOP OF THE RANGE, 3.8 GHZ
alterparam fin=3.8e9
reset
tran 5p 20n 0 5p
let vh = v(half)[0]
let fmax_ok = 0
meas tran t_hi1 when v(div)=$&vh rise=1
meas tran t_hi2 when v(div)=$&vh rise=2
let count_hi = (t_hi2 - t_hi1)*3.8e9
if abs(count_hi - 32) < 0.1
  let fmax_ok = 1
end
echo "fmax_ok = $&fmax_ok"

* BOTTOM OF THE RANGE, 2.8 GHZ
alterparam fin=2.8e9
reset
tran 5p 24n 0 5p
let vh = v(half)[0]
let fmin_ok = 0
meas tran t_lo1 when v(div)=$&vh rise=1
meas tran t_lo2 when v(div)=$&vh rise=2
let count_lo = (t_lo2 - t_lo1)*2.8e9
if abs(count_lo - 32) < 0.1
  let fmin_ok = 1
end
echo "fmin_ok = $&fmin_ok"
.endc
.end
