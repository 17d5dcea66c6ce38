.subckt tdc_line vdd vss up dn clk_ctl en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done up_hold
* ARMING
* The entry latches are held clear until up and dn have both been low after the clear, so a PFD
* output still high when the clear ends never starts the line and no conversion starts from a level.
Xidle idle up dn vdd vss sg13g2_nor2_1   $ high while both PFD outputs are low
Xarm_tie arm_d vdd vss sg13g2_tiehi
Xarm arm arm_d idle clr_b vdd vss sg13g2_dlhrq_1   $ set by idle, cleared with the line

* ENTRY LATCHES
* up and dn pass identical latches, so each line carries a step until the clear and no
* gate sees both PFD edges.
Xlatch_start sl up arm vdd vss tdc_line_latch
Xlatch_stop fl dn arm vdd vss tdc_line_latch

* UP HOLD
* The start latch holds up's rise until the clear, so a divided edge that comes too late for
* done at capture still reads as the reference leading. A conversion that never armed has a
* clear start latch, so up itself is ORed in and the word takes up's level at capture. The
* stop latch and dn get the same gate load.
Xup_hold up_hold sl up vdd vss sg13g2_or2_2   $ B input on its own Metal1 leg, so both inputs take a via
Xup_hold_bal stop_hold fl dn vdd vss sg13g2_or2_2   $ balances the load on the two latches and PFD outputs

* OFFSET AND HEAD
* The stop passes a line cell with six extra load devices where the start passes a plain
* one, which together with the arbiters' sensing point puts the zero between q4 and q5.
* The head is a stage without an arbiter, so stage 0 sees line-like edges.
Xoffset sl fl sp fp clr_b vdd vss tdc_line_offset
Xhead sp fp s0 f0 c0 clr_b vdd vss tdc_line_head

* VERNIER STAGES
Xst0 s0 f0 c0 s1 f1 c1 clr_b q0 vdd vss tdc_line_stage
Xst1 s1 f1 c1 s2 f2 c2 clr_b q1 vdd vss tdc_line_stage
Xst2 s2 f2 c2 s3 f3 c3 clr_b q2 vdd vss tdc_line_stage
Xst3 s3 f3 c3 s4 f4 c4 clr_b q3 vdd vss tdc_line_stage
Xst4 s4 f4 c4 s5 f5 c5 clr_b q4 vdd vss tdc_line_stage
Xst5 s5 f5 c5 s6 f6 c6 clr_b q5 vdd vss tdc_line_stage
Xst6 s6 f6 c6 s7 f7 c7 clr_b q6 vdd vss tdc_line_stage
Xst7 s7 f7 c7 s8 f8 c8 clr_b q7 vdd vss tdc_line_stage
Xst8 s8 f8 c8 s9 f9 c9 clr_b q8 vdd vss tdc_line_stage
Xst9 s9 f9 c9 s10 f10 c10 clr_b q9 vdd vss tdc_line_stage

* LINE END
XMend_s vss s10 vss vss sg13_lv_nmos w=13u l=0.26u ng=1 as=3.77p ad=3.77p ps=26.58u pd=26.58u   $ input of a next cell, so stage 9 is loaded like the others
XMend_f vss f10 vss vss sg13_lv_nmos w=13u l=0.26u ng=1 as=3.77p ad=3.77p ps=26.58u pd=26.58u
XMend_c vss c10 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u   $ arbiter tail of a next stage
Xdone done f10 vdd vss sg13g2_buf_1   $ the stop step has reached the end of the fast line

* CLEAR ONE-SHOT
* Four delay cells hold the word at least 1 ns past clk_ctl at fast, above the logic's clock
* insertion delay; two more set the clear width, so the clear ends near clk_ctl + 3.2 ns at slow.
Xhold0 hold0 clk_ctl vdd vss sg13g2_dlygate4sd3_1
Xhold1 hold1 hold0 vdd vss sg13g2_dlygate4sd3_1
Xhold2 hold2 hold1 vdd vss sg13g2_dlygate4sd3_1
Xhold3 hold3 hold2 vdd vss sg13g2_dlygate4sd3_1
Xwidth0 width0 hold3 vdd vss sg13g2_dlygate4sd3_1
Xwidth1 width1 width0 vdd vss sg13g2_dlygate4sd3_1
Xpulse pulse_b width1 hold3 vdd vss sg13g2_nand2b_1   $ low from hold3 rising until width1 rises
Xclear clr_a pulse_b en vdd vss sg13g2_and2_1   $ en low holds the converter cleared
Xclear_drv clr_b clr_a vdd vss sg13g2_buf_16   $ 24 cells and the arming latch, about 0.4 pF of gate

.ends tdc_line

.subckt tdc_line_latch y a clr_b vdd vss
* SET AND CLEAR
XMset mid a x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ small load on the PFD output, sets in under 150 ps at slow
XMhold mid fb x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcut x clr_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMpa mid a z vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ in series with the keeper, so the set never fights it
XMpk z fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMpc mid clr_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* FEEDBACK
* The keeper is driven from mid through its own small inverter, so the latch holds as soon as
* mid falls and does not wait for the heavily loaded output.
XMfn fb mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMfp fb mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* OUTPUT
XMn2 y mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ falls only in the clear
XMp2 y mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u   $ drives the first cell, 13 um of gate
.ends tdc_line_latch

.subckt tdc_line_slow y tap aux a clr_b vdd vss
* FIRST INVERTER
* The line carries rising edges only, so the cell is skewed: mid falls through a wide NMOS and
* y rises through a wide PMOS, the devices whose spread sets the step's.
XMn1 mid a x vss sg13_lv_nmos w=12u l=0.26u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u   $ 2x Lmin for flicker, wide for matching
XMc1 x clr_b vss vss sg13_lv_nmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u   $ clear switch, on in a conversion
XMp1 mid a vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ keeps mid high between conversions
XMpc mid clr_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u   $ recharges mid and its load within a 0.5 ns clear
XMload vss mid vss vss sg13_lv_nmos w=4.6u l=0.26u ng=1 as=1.334p ad=1.334p ps=9.78u pd=9.78u   $ sets the step, 5.9 ps at typical
* SECOND INVERTER
XMn2 y mid vss vss sg13_lv_nmos w=3u l=0.26u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ resets y in the clear
XMp2 y mid vdd vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u   $ 2x Lmin, wide for matching
* TAPS
XMtn tap mid vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ skewed high, so the tap fires early on the falling mid
XMtp tap mid vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
XMan aux mid vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ same as the fast cell's clock tap, so both mids see equal load
XMap aux mid vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
.ends tdc_line_slow

.subckt tdc_line_fast y tap aux a clr_b vdd vss
* FIRST INVERTER
XMn1 mid a x vss sg13_lv_nmos w=12u l=0.26u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u   $ as in the slow cell
XMc1 x clr_b vss vss sg13_lv_nmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
XMp1 mid a vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMpc mid clr_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* SECOND INVERTER
XMn2 y mid vss vss sg13_lv_nmos w=3u l=0.26u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMp2 y mid vdd vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
* TAPS
XMtn tap mid vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ reference input of this stage's arbiter
XMtp tap mid vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
XMan aux mid vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ clocks the next stage's arbiter
XMap aux mid vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
.ends tdc_line_fast

.subckt tdc_line_delay y tap aux a clr_b vdd vss
* FIRST INVERTER
XMn1 mid a x vss sg13_lv_nmos w=12u l=0.26u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u   $ the fast cell with six load devices
XMc1 x clr_b vss vss sg13_lv_nmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
XMp1 mid a vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMpc mid clr_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u   $ recharges six loads in the clear; a weaker one left mid at 0.95 V at slow
XMload0 vss mid vss vss sg13_lv_nmos w=4.6u l=0.26u ng=1 as=1.334p ad=1.334p ps=9.78u pd=9.78u   $ the slow cell's load device
XMload1 vss mid vss vss sg13_lv_nmos w=4.6u l=0.26u ng=1 as=1.334p ad=1.334p ps=9.78u pd=9.78u
XMload2 vss mid vss vss sg13_lv_nmos w=4.6u l=0.26u ng=1 as=1.334p ad=1.334p ps=9.78u pd=9.78u
XMload3 vss mid vss vss sg13_lv_nmos w=4.6u l=0.26u ng=1 as=1.334p ad=1.334p ps=9.78u pd=9.78u
XMload4 vss mid vss vss sg13_lv_nmos w=4.6u l=0.26u ng=1 as=1.334p ad=1.334p ps=9.78u pd=9.78u
XMload5 vss mid vss vss sg13_lv_nmos w=4.6u l=0.26u ng=1 as=1.334p ad=1.334p ps=9.78u pd=9.78u
* SECOND INVERTER
XMn2 y mid vss vss sg13_lv_nmos w=3u l=0.26u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMp2 y mid vdd vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
* TAPS
XMtn tap mid vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ loads mid like a line cell
XMtp tap mid vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
XMan aux mid vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMap aux mid vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
.ends tdc_line_delay

.subckt tdc_line_offset s_in f_in s_out f_out clr_b vdd vss
Xstart s_out tap_s aux_s s_in clr_b vdd vss tdc_line_fast
Xstop f_out tap_f aux_f f_in clr_b vdd vss tdc_line_delay
.ends tdc_line_offset

.subckt tdc_line_head s_in f_in s_out f_out clk clr_b vdd vss
Xslow s_out tap_s aux_s s_in clr_b vdd vss tdc_line_slow
Xfast f_out tap_f clk f_in clr_b vdd vss tdc_line_fast
* ARBITER INPUT LOADS
XMds vss tap_s vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ arbiter input gate
XMdf vss tap_f vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMda vss aux_s vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u   $ arbiter tail gate
.ends tdc_line_head

.subckt tdc_line_stage s_in f_in clk s_out f_out clk_out clr_b q vdd vss
Xslow s_out data aux_s s_in clr_b vdd vss tdc_line_slow
Xfast f_out ref clk_out f_in clr_b vdd vss tdc_line_fast
XMda vss aux_s vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u   $ tail-like load, matches the fast cell's clock tap
Xarb clk data ref q vdd vss tdc_line_arbiter
.ends tdc_line_stage

.subckt tdc_line_arbiter clk inp inn q vdd vss
* SENSE AMPLIFIER
* The clock comes from the previous stage and rises about one cell ahead of both inputs, so
* the amplifier decides which of two equal edges rose first and has no offset by construction.
XMtail tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMinp xl inp tail vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ threshold sigma 0.9 ps at slow with the taps and latch
XMinn xr inn tail vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMnl outl outr xl vss sg13_lv_nmos w=3u l=0.26u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ 2x Lmin, its spread dominated at 1u/0.13u
XMnr outr outl xr vss sg13_lv_nmos w=3u l=0.26u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMpl outl outr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ strong enough to pull the winner up while both inputs stay high
XMpr outr outl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* PRECHARGE
* xl and xr have no precharge of their own. They settle one threshold below the outputs through
* the latch devices, which cancels most of the latch pair's offset (threshold sigma 1.06 to 0.80 ps
* at slow); the settling needs about 1.5 ns, and a conversion follows the clear by more than 2 ns.
XMrl outl clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ restores both sides within the clear, no memory of the last word
XMrr outr clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* OUTPUT
* The amplifier holds its decision until the clear, because the lines hold their steps, so
* an inverter serves as the output latch. qb balances the load on outr.
XMqn q outl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqp q outl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqbn qb outr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqbp qb outr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends tdc_line_arbiter
