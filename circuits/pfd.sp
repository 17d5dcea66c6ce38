.subckt pfd vdd vss ref div rst_n up dn
* D TIED HIGH
Xtie one vdd vss sg13g2_tiehi

* FLIP-FLOPS
Xup_ff up_q up_qn ref one clear_n vdd vss sg13g2_dfrbp_1
Xdn_ff dn_q dn_qn div one clear_n vdd vss sg13g2_dfrbp_1

* RESET PATH
* Both-high is detected on Q_N so that the gate's input load, which depends on the other input,
* stays off the Q nodes and does not skew the second edge.
* clear_n falls only once both and its delayed copy are high, and rises as soon as both falls.
* The delay therefore sets the overlap but is not waited for again on release, which is what
* lets a reference edge soon after the divided edge start the next up pulse.
Xboth both up_qn dn_qn vdd vss sg13g2_nor2_1
Xdelay both_late both vdd vss sg13g2_buf_1                      $ one buffer, keeps the overlap above 150 ps at fast
Xrst_inv rst rst_n vdd vss sg13g2_inv_1
Xclear clear_n both_late both rst vdd vss sg13g2_a21oi_2        $ x2 drive, releases two RESET_B pins and two output gates

* OUTPUT GATES
* The outputs are cut by clear_n rather than by the flip-flop reset, because the kit flip-flop
* takes about 290 ps from RESET_B to Q and would set the pulse width on its own.
Xup_gate up up_q clear_n vdd vss sg13g2_and2_2     $ x2 drive, TDC gate input load shifts less of the edge
Xdn_gate dn dn_q clear_n vdd vss sg13g2_and2_2
.ends
