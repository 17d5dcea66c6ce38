.subckt tdc_line vdd vss up dn clk_ctl en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 lead done
* START AND STOP
Xfirst first up dn vdd vss sg13g2_or2_1   $ first PFD edge
Xfirst_eq first_eq first first vdd vss sg13g2_and2_1   $ start and stop each pass one OR and one AND, so the gate delays cancel
Xsecond second up dn vdd vss sg13g2_and2_1   $ second PFD edge
Xsecond_eq second_eq second second vdd vss sg13g2_or2_1
XMtrim vss first_eq vss vss sg13_lv_nmos w=3.8u l=0.26u ng=1 as=1.102p ad=1.102p ps=8.18u pd=8.18u   $ gate load that delays the start by the arbiters' sampling offset, about 35 ps at typical
Xstart start start_n first_eq vdd clr_b vdd vss sg13g2_dfrbp_1   $ start and stop are held as steps until the clear, so no pulse shrinks along the lines
Xstop stop stop_n second_eq vdd clr_b vdd vss sg13g2_dfrbp_1   $ same cell as the start, so clock-to-Q cancels

* VERNIER STAGES
Xst0 vdd vss clr start stop s1 f1 clr_b q0 tdc_line_stage
Xst1 vdd vss clr s1 f1 s2 f2 clr_b q1 tdc_line_stage
Xst2 vdd vss clr s2 f2 s3 f3 clr_b q2 tdc_line_stage
Xst3 vdd vss clr s3 f3 s4 f4 clr_b q3 tdc_line_stage
Xst4 vdd vss clr s4 f4 s5 f5 clr_b q4 tdc_line_stage
Xst5 vdd vss clr s5 f5 s6 f6 clr_b q5 tdc_line_stage
Xst6 vdd vss clr s6 f6 s7 f7 clr_b q6 tdc_line_stage
Xst7 vdd vss clr s7 f7 s8 f8 clr_b q7 tdc_line_stage
Xst8 vdd vss clr s8 f8 s9 f9 clr_b q8 tdc_line_stage
Xst9 vdd vss clr s9 f9 s10 f10 clr_b q9 tdc_line_stage

* LEAD AND DONE
Xlead vdd vss up dn clr_b lead tdc_line_mutex
Xdone done f10 vdd vss sg13g2_buf_1   $ the stop step has reached the end of the fast line

* CLEAR ONE-SHOT
Xh1 h1 clk_ctl vdd vss sg13g2_dlygate4sd3_1   $ three delay cells hold the word past the logic's clock insertion delay
Xh2 h2 h1 vdd vss sg13g2_dlygate4sd3_1
Xh3 h3 h2 vdd vss sg13g2_dlygate4sd3_1
Xw1 w1 h3 vdd vss sg13g2_dlygate4sd3_1   $ three more set the clear width
Xw2 w2 w1 vdd vss sg13g2_dlygate4sd3_1
Xw3 w3 w2 vdd vss sg13g2_dlygate4sd3_1
Xpulse pulse_b w3 h3 vdd vss sg13g2_nand2b_1   $ low from h3 rising until w3 rises
Xclr clr_b pulse_b en vdd vss sg13g2_and2_1   $ en low holds the converter cleared
Xclr_line clr clr_b vdd vss sg13g2_inv_4   $ drives the 20 line resets

* WIRE
Cwstart start vss 2f   $ wire estimate
Cwstop stop vss 2f   $ wire estimate
Cwclr clr_b vss 6f   $ wire estimate, clear spine along ten stages
.ends tdc_line

.subckt tdc_line_slow vdd vss a mid y
XMn1 mid a vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ 2x minimum length for flicker
XMp1 mid a vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMn2 y mid vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp2 y mid vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMload vss mid vss vss sg13_lv_nmos w=2.2u l=0.26u ng=1 as=0.638p ad=0.638p ps=4.98u pd=4.98u   $ gate load that sets the 7 ps step against the fast cell
.ends tdc_line_slow

.subckt tdc_line_fast vdd vss a mid y
XMn1 mid a vss vss sg13_lv_nmos w=3u l=0.26u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ 1.5x the slow cell's width, so the stop gains on the start
XMp1 mid a vdd vdd sg13_lv_pmos w=6u l=0.26u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMn2 y mid vss vss sg13_lv_nmos w=3u l=0.26u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMp2 y mid vdd vdd sg13_lv_pmos w=6u l=0.26u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
.ends tdc_line_fast

.subckt tdc_line_stage vdd vss clr s_in f_in s_out f_out clr_b q
Xslow vdd vss s_in sb s_out tdc_line_slow
Xfast vdd vss f_in fb f_out tdc_line_fast
XMrs s_out clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ resets every stage at once, so each arbiter precharges inside the clear
XMrf f_out clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xarb vdd vss f_in s_in f_in clr_b q tdc_line_arbiter
.ends tdc_line_stage

.subckt tdc_line_arbiter vdd vss clk inp inn clr_b q
* STRONGARM
* The stop line clocks the latch and is also its reference input, so the decision is which of the two
* rising edges is ahead when the tail turns on.
XMtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMinp xl inp tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ small input pair, a light load on the lines
XMinn xr inn tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMnl outl outr xl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMnr outr outl xr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMpl outl outr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMpr outr outl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrl outl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ precharge
XMrr outr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrxl xl clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMrxr xr clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* SR LATCH
Xset q outl qb vdd vss sg13g2_nand2_1
Xhold qb outr q clr_b vdd vss sg13g2_nand3_1
.ends tdc_line_arbiter

.subckt tdc_line_mutex vdd vss a b clr_b q
* MUTEX
Xga ga a gb vdd vss sg13g2_nand2_1
Xgb gb b ga vdd vss sg13g2_nand2_1
* HOLD LATCH
Xset q ga qb vdd vss sg13g2_nand2_1
Xhold qb gb q clr_b vdd vss sg13g2_nand3_1
.ends tdc_line_mutex
