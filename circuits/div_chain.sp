.subckt div_chain vdd vss inp inn rst div ibias_div ibias_buf

* CML HALVER
Xcml vdd vss inp inn d2p d2n ibias_div cml_div2

* CML TO CMOS
Xbuf vdd vss d2p d2n clk16 ibias_buf cml2cmos

* TSPC HALVERS
* Each halver is clocked by the qb of the one before, so the chain counts up from zero after
* reset and div first rises on the 8th rising edge of clk16.
Xh1 vdd vss clk16 rst q1 qb1 tspc_div2
Xh2 vdd vss qb1 rst q2 qb2 tspc_div2
Xh3 vdd vss qb2 rst q3 qb3 tspc_div2
Xh4 vdd vss qb3 rst div qb4 tspc_div2

* WIRE
Cwd2p d2p vss 4f   $ wire estimate, 20 um CML pair
Cwd2n d2n vss 4f   $ wire estimate
Cwclk clk16 vss 3f   $ wire estimate
Cwq1 qb1 vss 2f   $ wire estimate
Cwq2 qb2 vss 2f   $ wire estimate
Cwq3 qb3 vss 2f   $ wire estimate
Cwrst rst vss 6f   $ wire estimate, reset spine past four halvers
.ends
