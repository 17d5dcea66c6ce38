.subckt swing_det vdd vss outp outn en swing_high
* The rectifier pair (M1, M2) and its replica (M3, M4) share one tail and split it by the mean
* of their subthreshold currents. The replica gate vr sits at 0.68 vdd and the rectifier bias vb
* at 0.68 of the tank common mode, so swing_high rises once the swing per side passes about
* 0.72 (vdd - common mode). The top of the swing then stays near 0.28 (vdd - common mode) below
* vdd at every corner, where the PMOS pair starts to clip. The replica runs at six times the
* current density of the rectifier, which cancels the n Vt term of the peak detection and
* leaves the threshold flat over temperature.

* REPLICA LEVEL
XRT vdd vr vss rppd w=0.5u l=62.2u   $ 32 kohm, vr = 0.68 vdd
XRR vr nr vss rppd w=0.5u l=132u   $ 68 kohm
XMR nr en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ cuts the 12 uA of the divider when off

* RECTIFIER BIAS FROM THE TANK COMMON MODE
XRCP outp cm vss rppd w=0.5u l=77.8u   $ 40 kohm each, 20 kohm of the 220 kohm divider to vb
XRCN outn cm vss rppd w=0.5u l=77.8u
XCC cm vss cap_cmim w=10u l=10u   $ 150 fF, 3 ns, removes the swing from cm
XRA cm vb vss rppd w=0.5u l=98u   $ 50 kohm, vb = 0.68 cm with the sense resistors
XRB vb nd vss rppd w=0.5u l=291u   $ 150 kohm
XMD nd en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCB vb vss cap_cmim w=10u l=10u   $ holds vb against the coupled ripple of the two gates

* INPUT COUPLING
XCP outp gp cap_cmim w=11.5u l=11.5u   $ 200 fF, several times the gate near the crest, so the cap corner moves the threshold little
XCN outn gn cap_cmim w=11.5u l=11.5u
XRP gp vb vss rppd w=0.5u l=19.3u   $ 10 kohm, 2 ns, so the gate bias recovers quickly from a change of swing
XRN gn vb vss rppd w=0.5u l=19.3u

* RECTIFIER AND REPLICA
XM1 x gp s vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u   $ wide, so the crest current stays near weak inversion and the pair averages exp(v / n Vt)
XM2 x gn s vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM3 y vr s vss sg13_lv_nmos w=1.3u l=0.5u ng=1 as=0.377p ad=0.377p ps=3.18u pd=3.18u   $ replica of M1 at 1/6 of its width
XM4 y vr s vss sg13_lv_nmos w=1.3u l=0.5u ng=1 as=0.377p ad=0.377p ps=3.18u pd=3.18u

* TAIL
XRS s ns vss rppd w=0.5u l=96u   $ 50 kohm, 5 to 10 uA with no headroom to lose
XMS ns en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* MIRROR LOAD
XMPX x x vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ long for matching, sets the offset with M1 to M4
XMPY y x vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XCX x vdd cap_cmim w=4u l=4u   $ 24 fF, filters the 6.4 GHz rectified current

* OUTPUT
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMIP yr y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ trips at 0.6 to 0.8 V, above the low level of y, which follows s
XMIN yr y vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   $ weak, skews the trip point up
XMGP yg yr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ two more gain stages, so a swing near the threshold still gives a logic level
XMGN yg yr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHP yb yg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMHN yb yg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMO1 no yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ NOR of yb and enb, low while disabled
XMO2 swing_high enb no vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMO3 swing_high yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMO4 swing_high enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* WIRE
Cwp gp vss 2f   $ wire estimate
Cwn gn vss 2f   $ wire estimate
Cws s vss 2f   $ wire estimate
Cwy y vss 2f   $ wire estimate
Cwo swing_high vss 5f   $ wire estimate, to the logic
.ends swing_det
