backbeat-tank closed loop with behavioural stand-ins and pll_ctrl in d_cosim

* The sign-off header sets vdd in real runs. This deck sets its own until the
* loop runs under sign-off.
.param vdd=1.2

* REFERENCE AND START
.param ref_delay=9.732n    $ ref leads the first divided edge by 17.5 ps (5 half-steps)
.param fine_lsb=125k
.param coarse_step=10meg
.param f_code_zero=3.52g   $ coarse 0, fine 0
.param f_nominal=3.2g      $ coarse 35 and fine 240 land here exactly

* Steep threshold at half scale, for inputs divided by the supply
.func threshold(x) {0.5*(1+tanh(100*(x-0.5)))}

*********************************************************************
* STAND-INS
*********************************************************************

.subckt beh_refbuf vdd vss ref_in ref clk_ctl
Cin ref_in vss 5f   $ input load of the first inverter
Bref ref vss V = v(vdd,vss)*0.5*(1+tanh(50*(v(ref_in,vss)/v(vdd,vss)-0.5)))
Bclk clk_ctl vss V = v(vdd,vss)*0.5*(1-tanh(50*(v(ref_in,vss)/v(vdd,vss)-0.5)))
.ends beh_refbuf

* Each flip-flop is a master and a slave latch held on 1 pF with a 4 ps time
* constant. Both inputs pass a steep threshold first, so the ref and div edges
* open their slaves at their own 50% crossings whatever their slopes. The
* masters close at 40% of the supply, which keeps the two latches from being
* open together on either edge.
.subckt beh_pfd vdd vss ref div rst_n up dn
Bref r vss V = threshold(v(ref,vss)/v(vdd,vss))
Bref_low r_low vss V = threshold(v(ref,vss)/v(vdd,vss)+0.1)
Bdiv s vss V = threshold(v(div,vss)/v(vdd,vss))
Bdiv_low s_low vss V = threshold(v(div,vss)/v(vdd,vss)+0.1)
Bext hold vss V = 1 - threshold(v(rst_n,vss)/v(vdd,vss))

* RESET PATH
* The reset is the AND of both outputs sent down a 150 ps lossless line. It
* stays asserted for a whole line delay after the outputs fall, so both
* flip-flops clear completely before it lets go.
Band both vss V = threshold(v(u)*v(d))
Rsend both line_in 50
Tdelay line_in vss line_out vss Z0=50 TD=150p
Rterm line_out vss 50
Brs rs vss V = max(threshold(2*v(line_out)), v(hold))   $ the matched line halves the level

* UP FLIP-FLOP
Cmu mu vss 1p
Bmu vss mu I = 0.25*((1-v(r_low))*(1-v(rs))*(1-v(mu)) - v(rs)*v(mu))
Cu u vss 1p
Bu vss u I = 0.25*(v(r)*(1-v(rs))*(v(mu)-v(u)) - v(rs)*v(u))

* DOWN FLIP-FLOP
Cmd md vss 1p
Bmd vss md I = 0.25*((1-v(s_low))*(1-v(rs))*(1-v(md)) - v(rs)*v(md))
Cd d vss 1p
Bd vss d I = 0.25*(v(s)*(1-v(rs))*(v(md)-v(d)) - v(rs)*v(d))

* DC PATHS
Rmu mu vss 1e12
Ru u vss 1e12
Rmd md vss 1e12
Rd d vss 1e12

* OUTPUTS
Bup up vss V = v(vdd,vss)*v(u)
Bdn dn vss V = v(vdd,vss)*v(d)
.ends beh_pfd

* The conversion is an integrator of up minus dn, in which 1 mV stands for
* 1 ps. Both outputs fall together at the PFD reset, so the held value is the
* time between the first and the second rising edge.
.subckt beh_tdc_line vdd vss up dn clk_ctl en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 lead done
.param tdc_step=7p
Ben ne vss V = threshold(v(en,vss)/v(vdd,vss))

* CLEAR ONE-SHOT
* The clear runs from 0.5 ns to 2.5 ns after clk_ctl rises. The end path falls
* later than the start path, so nothing fires on the falling edge of clk_ctl.
aclk [clk_ctl] [d_clk] clk_in
.model clk_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
astart d_clk d_start start_delay
.model start_delay d_buffer (rise_delay=0.5n fall_delay=0.5n)
aend d_clk d_end end_delay
.model end_delay d_buffer (rise_delay=2.5n fall_delay=1n)
aclear [d_start ~d_end] d_clear clear_gate
.model clear_gate d_and (rise_delay=1p fall_delay=1p)
aclear_out [d_clear] [clear] clear_out
.model clear_out dac_bridge (out_low=0 out_high=1 t_rise=20p t_fall=20p)
Bclr clr vss V = max(v(clear), 1-v(ne))

* TIME INTEGRATOR
Ct vt vss 100p   $ 0.1 A full scale gives 1 mV per ps
Rvt vt vss 1e12   $ DC path only
Bt vss vt I = 0.1*(v(up,vss)-v(dn,vss))/v(vdd,vss)*(1-v(clr)) - v(vt)*v(clr)

* STOP FLAG
Cstop stop vss 1p
Rstop stop vss 1e12   $ DC path only
Bstop vss stop I = 0.25*(v(up,vss)*v(dn,vss)/(v(vdd,vss)*v(vdd,vss))*(1-v(stop)) - v(clr)*v(stop))

* OUTPUTS
Bq0 q0 vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh((abs(v(vt))-1*tdc_step*1e9)/0.2m))
Bq1 q1 vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh((abs(v(vt))-2*tdc_step*1e9)/0.2m))
Bq2 q2 vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh((abs(v(vt))-3*tdc_step*1e9)/0.2m))
Bq3 q3 vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh((abs(v(vt))-4*tdc_step*1e9)/0.2m))
Bq4 q4 vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh((abs(v(vt))-5*tdc_step*1e9)/0.2m))
Bq5 q5 vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh((abs(v(vt))-6*tdc_step*1e9)/0.2m))
Bq6 q6 vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh((abs(v(vt))-7*tdc_step*1e9)/0.2m))
Bq7 q7 vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh((abs(v(vt))-8*tdc_step*1e9)/0.2m))
Bq8 q8 vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh((abs(v(vt))-9*tdc_step*1e9)/0.2m))
Bq9 q9 vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh((abs(v(vt))-10*tdc_step*1e9)/0.2m))
Blead lead vss V = v(vdd,vss)*v(ne)*0.5*(1+tanh(v(vt)/0.2m))
Bdone done vss V = v(vdd,vss)*v(ne)*threshold(v(stop))
.ends beh_tdc_line

* The oscillator runs in the phase domain. The node ph holds the phase in DCO
* cycles gained on f_nominal while enabled, and the outputs are a sine of the
* total phase. The phase therefore has no integration error at any time step.
.subckt beh_dco vdd vss outp outn itail en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13
+ c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35
+ c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57
+ c58 c59 c60 c61 c62 f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
Rtail itail vss 150   $ tail mirror input

* CODES
Bcoarse n_coarse vss V = (
+ v(c0,vss) + v(c1,vss) + v(c2,vss) + v(c3,vss) + v(c4,vss) + v(c5,vss) + v(c6,vss) +
+ v(c7,vss) + v(c8,vss) + v(c9,vss) + v(c10,vss) + v(c11,vss) + v(c12,vss) + v(c13,vss) +
+ v(c14,vss) + v(c15,vss) + v(c16,vss) + v(c17,vss) + v(c18,vss) + v(c19,vss) +
+ v(c20,vss) + v(c21,vss) + v(c22,vss) + v(c23,vss) + v(c24,vss) + v(c25,vss) +
+ v(c26,vss) + v(c27,vss) + v(c28,vss) + v(c29,vss) + v(c30,vss) + v(c31,vss) +
+ v(c32,vss) + v(c33,vss) + v(c34,vss) + v(c35,vss) + v(c36,vss) + v(c37,vss) +
+ v(c38,vss) + v(c39,vss) + v(c40,vss) + v(c41,vss) + v(c42,vss) + v(c43,vss) +
+ v(c44,vss) + v(c45,vss) + v(c46,vss) + v(c47,vss) + v(c48,vss) + v(c49,vss) +
+ v(c50,vss) + v(c51,vss) + v(c52,vss) + v(c53,vss) + v(c54,vss) + v(c55,vss) +
+ v(c56,vss) + v(c57,vss) + v(c58,vss) + v(c59,vss) + v(c60,vss) + v(c61,vss) + v(c62,vss)
+ )/v(vdd,vss)
Bfine n_fine vss V = (1*v(f0,vss) + 2*v(f1,vss) + 4*v(f2,vss) + 8*v(f3,vss) + 16*v(f4,vss) + 32*(
+ v(t0,vss) + v(t1,vss) + v(t2,vss) + v(t3,vss) + v(t4,vss) + v(t5,vss) + v(t6,vss) +
+ v(t7,vss) + v(t8,vss) + v(t9,vss) + v(t10,vss) + v(t11,vss) + v(t12,vss) + v(t13,vss) +
+ v(t14,vss))
+ )/v(vdd,vss)
Ben n_en vss V = threshold(v(en,vss)/v(vdd,vss))

* EXCESS PHASE
* Offset from f_nominal in MHz, and its integral in cycles
Bdev n_dev vss V = (f_code_zero - f_nominal - coarse_step*v(n_coarse) + fine_lsb*v(n_fine))*1e-6
Cph ph vss 1p
Bph vss ph I = 1e-6*v(n_dev)*v(n_en)
Rph ph vss 1e15   $ DC path only

* OUTPUTS
Bp outp vss V = v(vdd,vss)/2 + 0.45*v(n_en)*sin(2*pi*(f_nominal*time + v(ph)))
Bn outn vss V = v(vdd,vss)/2 - 0.45*v(n_en)*sin(2*pi*(f_nominal*time + v(ph)))
.ends beh_dco

* A ripple counter of five toggle flip-flops counts the DCO rising crossings.
* The divided edge itself is taken from the DCO waveform: arm opens in the low
* half before the 16th crossing, so div rises exactly on that crossing and not
* one time step later, and hold takes over before arm closes.
.subckt beh_div_chain vdd vss inp inn rst div ibias_div ibias_buf
Rcml ibias_div vss 500   $ CML tail mirror input
Rbuf ibias_buf vss 1k    $ cml2cmos mirror input

* BRIDGES
aclk [%vd(inp inn)] [dclk] zero_cross
.model zero_cross adc_bridge (in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
arst [rst] [drst] reset_in
.model reset_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=110p fall_delay=110p)
* The 110 ps reset recovery puts the release of this run halfway between two
* DCO rising crossings, so the first counted crossing is never a race.

* COUNTER
atie one tie_high
.model tie_high d_pullup (load=0)
ab0 one dclk null drst b0 nb0 toggle
ab1 one nb0 null drst b1 nb1 toggle
ab2 one nb1 null drst b2 nb2 toggle
ab3 one nb2 null drst b3 nb3 toggle
ab4 one nb3 null drst b4 nb4 toggle
.model toggle d_tff (clk_delay=2p set_delay=2p reset_delay=2p rise_delay=2p fall_delay=2p ic=0)

* RETIMING
* The 60 ps fall of arm lets hold settle first, to avoid a notch in div.
aarm [b0 b1 b2 b3 nb4 ~dclk] arm arm_gate
.model arm_gate d_and (rise_delay=10p fall_delay=60p input_load=0)
aret [arm b4] [n_arm n_hold] retime_out
.model retime_out dac_bridge (out_low=0 out_high=1 t_rise=10p t_fall=10p)
Bdiv div vss V = v(vdd,vss)*max(v(n_hold), v(n_arm)*0.5*(1+tanh(v(inp,inn)/5m)))
.ends beh_div_chain

.subckt beh_bias vdd vss en itail icml ibuf
* Tail inside its 3.5 to 4.5 mA range, CML and buffer mirrors at 1 and 0.5 mA
Btail vdd itail I = 4m*threshold(v(en,vss)/v(vdd,vss))
Bcml vdd icml I = 1m*threshold(v(en,vss)/v(vdd,vss))
Bbuf vdd ibuf I = 0.5m*threshold(v(en,vss)/v(vdd,vss))
.ends beh_bias

*********************************************************************
* LOOP
*********************************************************************

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref_source 0 PULSE(0 {vdd} {ref_delay} 0.5n 0.5n 4.5n 10n)
Rref ref_source ref_in 50   $ pad source impedance
Vrst rst_n 0 PWL(0 0 2n 0 2.1n {vdd})

* ANALOG BLOCKS
Xrefbuf vdd 0 ref_in ref clk_ctl beh_refbuf
Xpfd vdd 0 ref div pfd_rst_n up dn beh_pfd
Xtdc vdd 0 up dn clk_ctl tdc_en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 lead done beh_tdc_line
Xdco vdd 0 outp outn itail dco_en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16
+ c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38
+ c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60
+ c61 c62 f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 beh_dco
Xdiv vdd 0 outp outn div_rst div ibias_div ibias_buf beh_div_chain
Xbias vdd 0 bias_en itail ibias_div ibias_buf beh_bias

* LOGIC
* The run folder must hold pll_ctrl_cosim.vvp with this run's presets, built
* from the project root with
*   iverilog -g2012 -s pll_ctrl_cosim -P pll_ctrl_cosim.LockWindow=16
*     -o RUN_FOLDER/pll_ctrl_cosim.vvp rtl/*.sv tb/pll_ctrl_cosim.sv
* The wrapper's defaults give coarse 35, integrator 240.0 and two start cycles.
alogic_in [clk_ctl rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 lead done ]
+ [d_clk_ctl d_rst_n d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_lead d_done]
+ logic_in
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alogic [d_clk_ctl d_rst_n d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_lead d_done ]
+ [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14 d_c15
+ d_c16 d_c17 d_c18 d_c19 d_c20 d_c21 d_c22 d_c23 d_c24 d_c25 d_c26 d_c27 d_c28 d_c29 d_c30
+ d_c31 d_c32 d_c33 d_c34 d_c35 d_c36 d_c37 d_c38 d_c39 d_c40 d_c41 d_c42 d_c43 d_c44 d_c45
+ d_c46 d_c47 d_c48 d_c49 d_c50 d_c51 d_c52 d_c53 d_c54 d_c55 d_c56 d_c57 d_c58 d_c59 d_c60
+ d_c61 d_c62 d_f0 d_f1 d_f2 d_f3 d_f4 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9
+ d_t10 d_t11 d_t12 d_t13 d_t14 d_bias_en d_dco_en d_tdc_en d_div_rst d_pfd_rst_n d_lock
+ d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_word0 d_word1
+ d_word2 d_word3 d_word4 d_word5 ]
+ pll_logic
.model pll_logic d_cosim (simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=50p)
alogic_out [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14
+ d_c15 d_c16 d_c17 d_c18 d_c19 d_c20 d_c21 d_c22 d_c23 d_c24 d_c25 d_c26 d_c27 d_c28 d_c29
+ d_c30 d_c31 d_c32 d_c33 d_c34 d_c35 d_c36 d_c37 d_c38 d_c39 d_c40 d_c41 d_c42 d_c43 d_c44
+ d_c45 d_c46 d_c47 d_c48 d_c49 d_c50 d_c51 d_c52 d_c53 d_c54 d_c55 d_c56 d_c57 d_c58 d_c59
+ d_c60 d_c61 d_c62 d_f0 d_f1 d_f2 d_f3 d_f4 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8
+ d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_bias_en d_dco_en d_tdc_en d_div_rst d_pfd_rst_n
+ d_lock d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_word0
+ d_word1 d_word2 d_word3 d_word4 d_word5 ]
+ [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23
+ c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45
+ c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 f0 f1 f2 f3 f4 t0 t1
+ t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 bias_en dco_en tdc_en div_rst pfd_rst_n lock
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 word0 word1 word2 word3 word4 word5 ]
+ logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* The TDC integrator holds its conversion to about 0.05 ps at this tolerance.
* At the default of 1e-3 it drifts by up to 0.5 ps.
.options reltol=1e-4

.control
set num_threads=1

* RUN
* 64 reference cycles from the first divided edge at 40 ns. The time step is
* capped so that the counter sees every half-cycle of the DCO.
tran 10p 680n 0 50p
rusage trantime
rusage tranpoints

* CODES ON THE ANALOG SIDE
let supply = v(vdd)[0]
let half = supply/2
let fine_code = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4)
+ + 32*v(fine5) + 64*v(fine6) + 128*v(fine7) + 256*v(fine8))/supply
let word_code = (v(word0) + 2*v(word1) + 4*v(word2) + 8*v(word3) + 16*v(word4)
+ - 32*v(word5))/supply
let lock_level = v(lock)/supply
let dco_diff = v(outp) - v(outn)

* EDGES, WORD AND FINE CODE OF EVERY CYCLE
* Each word is read 7 ns after its divided edge, once the logic has taken it.
* The measures print nothing, so that only the figures below appear as
* name = value lines.
let cycles = 64
let edge = vector(cycles)
let phase_error = vector(cycles)
let word = vector(cycles)
let fine = vector(cycles)
let missing = 0
let k = 0
while k < cycles
  let rise = k + 1
  let t_div = -1
  let w = -99
  let f = -1
  let error = -1
  meas tran t_div when v(div)=$&half rise=$&rise > /dev/null
  let t_from = t_div - 5n
  let t_read = t_div + 7n
  meas tran error trig v(ref) val=$&half rise=1 td=$&t_from targ v(div) val=$&half rise=$&rise > /dev/null
  meas tran w find word_code at=$&t_read > /dev/null
  meas tran f find fine_code at=$&t_read > /dev/null
  if t_div < 0 | error = -1 | w < -98 | f < 0
    let missing = missing + 1
  end
  let edge[k] = t_div
  let phase_error[k] = error*1e12
  let word[k] = w
  let fine[k] = f
  let k = k + 1
end

* DCO CYCLES IN EACH OF THE FIRST TEN DIVIDED CYCLES
* The count is the divided period over the DCO period that starts at its
* edge, so it does not depend on where the divider takes its edge.
let cycles_count = 32
let k = 0
while k < 10
  let t_start = edge[k]
  let t_first = -1
  let t_second = -1
  meas tran t_first when dco_diff=0 rise=1 td=$&t_start > /dev/null
  meas tran t_second when dco_diff=0 rise=2 td=$&t_start > /dev/null
  if t_first < 0 | t_second < 0
    let missing = missing + 1
  end
  let count = floor((edge[k+1] - edge[k])/(t_second - t_first) + 0.5)
  if abs(count - 32) > abs(cycles_count - 32)
    let cycles_count = count
  end
  let k = k + 1
end

* SIGN OF THE FIRST CORRECTIONS
* The first update must move the fine code the way the first error asks,
* and the error must shrink over the first ten cycles.
let t_preset = edge[0] - 1n
let fine_preset = -1
meas tran fine_preset find fine_code at=$&t_preset > /dev/null
let cycles_sign_ok = 0
if phase_error[0]*(fine[0] - fine_preset) > 0 & abs(phase_error[9]) < abs(phase_error[0])
  let cycles_sign_ok = 1
end

* LOCK
let t_lock = -1
let lock_low = 0
meas tran t_lock when lock_level=0.5 rise=1 > /dev/null
let t_after = t_lock + 1n
meas tran lock_low min lock_level from=$&t_after to=680n > /dev/null
let locked = 0
if t_lock > 0 & lock_low > 0.5
  let locked = 1
end

* FIGURES
let word_first = word[0]
let word_last = word[cycles - 1]
let phase_error_first = phase_error[0]
let phase_error_tenth = phase_error[9]
let lock_time_ns = t_lock*1e9
echo "locked = $&locked"
echo "cycles_count = $&cycles_count"
echo "cycles_sign_ok = $&cycles_sign_ok"
echo "lock_time_ns = $&lock_time_ns"
echo "missing_measures = $&missing"
echo "phase_error_first_ps = $&phase_error_first"
echo "phase_error_tenth_ps = $&phase_error_tenth"
echo "word_first = $&word_first"
echo "word_last = $&word_last"

* CYCLE TABLE FOR PLOTS
setplot new
let cycle = vector(tran1.cycles) + 1
let edge_time = tran1.edge
let phase_error_ps = tran1.phase_error
let word = tran1.word
let fine = tran1.fine
setscale cycle
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.dat edge_time phase_error_ps word fine
.endc

.end
