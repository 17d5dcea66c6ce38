.subckt cml_div2 vdd vss inp inn outp outn ibias

* BIAS MIRROR
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ 2 um fingers matched to the tails, L=0.4u for output resistance

* CLOCK COUPLING
* The DCO common mode moves with its own tail and corner, so the clock is AC coupled and
* re-biased at 0.62*vdd. The tail then averages 0.14 to 0.28 V over the corners.
XCP inp ckp cap_cmim w=10u l=10u   $ 150 fF, well above the clock-pair gate load
XCN inn ckn cap_cmim w=10u l=10u
XRP ckp vb vss rppd w=0.5u l=20u   $ 10 kohm, corner near 100 MHz
XRN ckn vb vss rppd w=0.5u l=20u
XRT vdd vb vss rppd w=0.5u l=40u   $ 21 kohm, divider to 0.62*vdd at 22 uA
XRB vb vss vss rppd w=0.5u l=66u   $ 34 kohm
XCB vb vss cap_cmim w=10u l=10u   $ decouples the bias node

* LATCHES
Xmaster vdd vss outn outp ckp ckn mp mn ibias cml_div2_latch
Xslave vdd vss mp mn ckn ckp outp outn ibias cml_div2_latch

* WIRE
* Cwm2 is made 0.5 fF larger than Cwm1 on purpose. An exactly symmetric netlist can stay in
* its balanced state (outp = outn) for the whole transient, and this imbalance starts it.
Cwck1 ckp vss 3f   $ wire estimate, clock to both latches
Cwck2 ckn vss 3f   $ wire estimate
Cwm1 mp vss 2f   $ wire estimate, master to slave
Cwm2 mn vss 2.5f   $ wire estimate
Cwo1 outp vss 3f   $ wire estimate, slave to master and output
Cwo2 outn vss 3f   $ wire estimate
.ends

.subckt cml_div2_latch vdd vss dp dn ck ckb qp qn nbias

* LOADS
XRLN vdd qn vss rppd w=1u l=4.4u   $ 1.2 kohm, 0.55 V swing, which cml2cmos needs at ss and -40 C
XRLP vdd qp vss rppd w=1u l=4.4u

* TRACK PAIR
XM1 qn dp st vss sg13_lv_nmos w=12u l=0.13u ng=6 as=3.48p ad=3.48p ps=24.58u pd=24.58u   $ 25 uA/um at balance, steers fully on 0.5 V
XM2 qp dn st vss sg13_lv_nmos w=12u l=0.13u ng=6 as=3.48p ad=3.48p ps=24.58u pd=24.58u

* HOLD PAIR
XM3 qn qp sh vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.9p ad=2.9p ps=20.58u pd=20.58u   $ loop gain near 2 for fast regeneration
XM4 qp qn sh vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* CLOCK PAIR
XM5 st ck tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=3.48p ad=3.48p ps=24.58u pd=24.58u   $ switches the tail with 0.35 V of clock
XM6 sh ckb tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=3.48p ad=3.48p ps=24.58u pd=24.58u

* TAIL
XM7 tail nbias vss vss sg13_lv_nmos w=24u l=0.4u ng=12 as=6.96p ad=6.96p ps=48.58u pd=48.58u   $ 6x the bias diode, 0.6 mA
.ends
