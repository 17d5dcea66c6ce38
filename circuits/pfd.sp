.subckt pfd vdd vss ref div rst_n up dn
* D TIED HIGH
Xtie one vdd vss sg13g2_tiehi

* FLIP-FLOPS
Xup_ff up_q up_qn ref one clear_n vdd vss sg13g2_dfrbp_1
Xdn_ff dn_q dn_qn div one clear_n vdd vss sg13g2_dfrbp_1

* RESET PATH
* Both-high is detected on Q_N so that the gate's input load, which depends on the other input,
* stays off the Q nodes and does not skew the second edge.
Xboth both_n up_qn dn_qn vdd vss sg13g2_or2_1
Xdelay both_late_n both_n vdd vss sg13g2_dlygate4sd1_1     $ shortest kit delay cell, keeps the overlap above 150 ps at fast
Xclear clear_n both_late_n rst_n vdd vss sg13g2_and2_1

* OUTPUT GATES
* The outputs are cut by clear_n rather than by the flip-flop reset, because the kit flip-flop
* takes about 290 ps from RESET_B to Q and would set the pulse width on its own.
Xup_gate up up_q clear_n vdd vss sg13g2_and2_2     $ x2 drive, TDC gate input load shifts less of the edge
Xdn_gate dn dn_q clear_n vdd vss sg13g2_and2_2
.ends
