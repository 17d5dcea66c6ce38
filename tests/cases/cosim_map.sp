backbeat-tank d_cosim bit map of pll_ctrl_cosim
* Runs the wrapper in ngspice through the Icarus shim and prints codes rebuilt from the
* output nodes, so that a wrong order of the d_cosim lists shows as a wrong code. The run
* folder must hold pll_ctrl_cosim.vvp, built with the preset of tests/test_rtl.py.

* INPUTS
vdd vdd 0 1.2
vclk clk_ctl 0 PULSE(1.2 0 5n 50p 50p 4.95n 10n)
vdiv clk_div 0 PULSE(0 1.2 3n 50p 50p 4.95n 10.3n)
vrst rst_n 0 PWL(0 0 2n 0 2.05n 1.2)
* q0 to q4 high and done high: m = 5, word +1
vq0 q0 0 1.2
vq1 q1 0 1.2
vq2 q2 0 1.2
vq3 q3 0 1.2
vq4 q4 0 1.2
vq5 q5 0 0
vq6 q6 0 0
vq7 q7 0 0
vq8 q8 0 0
vq9 q9 0 0
vdone done 0 1.2
vup_hold up_hold 0 0
vswing swing_high 0 0

ain [ clk_ctl clk_div rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done up_hold swing_high ] [
+ d_clk_ctl d_clk_div d_rst_n d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_done
+ d_up_hold d_swing_high ] to_digital
.model to_digital adc_bridge (in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* LOGIC
alogic [ d_clk_ctl d_clk_div d_rst_n d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9
+ d_done d_up_hold d_swing_high ] [ d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10
+ d_c11 d_c12 d_c13 d_c14 d_c15 d_c16 d_c17 d_c18 d_c19 d_c20 d_c21 d_c22 d_c23 d_c24 d_c25
+ d_c26 d_c27 d_c28 d_c29 d_c30 d_c31 d_c32 d_c33 d_c34 d_c35 d_c36 d_c37 d_c38 d_c39 d_c40
+ d_c41 d_c42 d_c43 d_c44 d_c45 d_c46 d_c47 d_c48 d_c49 d_c50 d_c51 d_c52 d_c53 d_c54 d_c55
+ d_c56 d_c57 d_c58 d_c59 d_c60 d_c61 d_c62 d_f0 d_f1 d_f2 d_f3 d_f4 d_t0 d_t1 d_t2 d_t3
+ d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_bias_en d_dco_en d_tdc_en
+ d_div_rst d_pfd_rst_n d_lock d_clk_good d_irq d_a0 d_a1 d_a2 d_a3 d_fine0 d_fine1 d_fine2
+ d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_word0 d_word1 d_word2 d_word3 d_word4
+ d_state0 d_state1 d_state2 d_state3 ] logic
.model logic d_cosim (simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=50p)
aout [ d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14
+ d_c15 d_c16 d_c17 d_c18 d_c19 d_c20 d_c21 d_c22 d_c23 d_c24 d_c25 d_c26 d_c27 d_c28 d_c29
+ d_c30 d_c31 d_c32 d_c33 d_c34 d_c35 d_c36 d_c37 d_c38 d_c39 d_c40 d_c41 d_c42 d_c43 d_c44
+ d_c45 d_c46 d_c47 d_c48 d_c49 d_c50 d_c51 d_c52 d_c53 d_c54 d_c55 d_c56 d_c57 d_c58 d_c59
+ d_c60 d_c61 d_c62 d_f0 d_f1 d_f2 d_f3 d_f4 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8
+ d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_bias_en d_dco_en d_tdc_en d_div_rst d_pfd_rst_n
+ d_lock d_clk_good d_irq d_a0 d_a1 d_a2 d_a3 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4
+ d_fine5 d_fine6 d_fine7 d_fine8 d_word0 d_word1 d_word2 d_word3 d_word4 d_state0 d_state1
+ d_state2 d_state3 ] [ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18
+ c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40
+ c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62
+ f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 bias_en dco_en tdc_en
+ div_rst pfd_rst_n lock clk_good irq a0 a1 a2 a3 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 word0 word1 word2 word3 word4 state0 state1 state2 state3 ] to_analog
.model to_analog dac_bridge (out_low=0 out_high=1.2 t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 100p 200n

* CODES FROM THE NODES
let coarse_count = 0
let coarse_weight = 0
let k = 0
while k < 63
  let coarse_count = coarse_count + v(c{$&k})/1.2
  let coarse_weight = coarse_weight + (k + 1)*v(c{$&k})/1.2
  let k = k + 1
end
let fine_code = (v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4))/1.2
let k = 0
while k < 15
  let fine_code = fine_code + 32*v(t{$&k})/1.2
  let k = k + 1
end
let fine_debug = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5)
+ + 64*v(fine6) + 128*v(fine7) + 256*v(fine8))/1.2
let tail = (v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3))/1.2
let word = (v(word0) + 2*v(word1) + 4*v(word2) + 8*v(word3) - 16*v(word4))/1.2
let enables = (v(bias_en) + 2*v(dco_en) + 4*v(tdc_en) + 8*v(div_rst) + 16*v(pfd_rst_n))/1.2
let flags = (v(lock) + 2*v(clk_good) + 4*v(irq))/1.2
let state = (v(state0) + 2*v(state1) + 4*v(state2) + 8*v(state3))/1.2

* Edge 1 is at 10 ns. The scheduled write on edge 6 moves the fine code on edge 12.
meas tran coarse_count_early find coarse_count at=40n
meas tran coarse_weight_early find coarse_weight at=40n
meas tran fine_early find fine_code at=40n
meas tran fine_debug_early find fine_debug at=40n
meas tran fine_late find fine_code at=190n
meas tran fine_debug_late find fine_debug at=190n
meas tran tail_late find tail at=190n
meas tran word_late find word at=190n
meas tran enables_late find enables at=190n
meas tran flags_late find flags at=190n
meas tran state_late find state at=190n
.endc
.end
