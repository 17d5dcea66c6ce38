.subckt tspc_div2 vdd vss clk rst q qb

* INPUT STAGE
XMP1 n1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ stacked pair, 2x NMOS
XMP2 a clk n1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN1 a qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ drives the 3 um evaluation gate

* PRECHARGE STAGE
* Reset cuts the precharge path and pulls b low, so qb is held high and q low whatever clk does.
XMPR n2 rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ in series with the precharge device, so as wide
XMP3 b clk n2 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ precharges b within 125 ps, 4 GHz toggle at slow
XMN2 b a n3 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ fast fall of b, which starts every carry
XMN3 n3 clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMNR b rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ no contention, precharge is already off

* OUTPUT STAGE
* qb is the dynamic output node itself and clocks the next halver directly. Two more
* inverters a stage put the ripple of four halvers past one 1.6 GHz period at the slow corner.
XMP4 qb b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ rising qb is the carry, about 12 fF of load
XMN4 qb clk n4 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ stacked pull-down
XMN5 n4 b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* OUTPUT BUFFER
XMP6 q qb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ last stage drives div to the PFD and the logic
XMN6 q qb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

* WIRE
Cwa a vss 0.5f   $ wire estimate
Cwb b vss 0.5f   $ wire estimate
.ends
