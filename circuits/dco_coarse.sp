.subckt dco_coarse_unit vdd vss outp outn c
* COUPLING CAPACITORS
XCP outp a cap_cmim w=4.85u l=4.85u   $ 35 fF each side for a 13.6 fF differential step
XCN outn b cap_cmim w=4.85u l=4.85u

* SERIES SWITCH
XMS a c b vss sg13_lv_nmos w=16u l=0.13u ng=8 as=4.64p ad=4.64p ps=32.58u pd=32.58u   $ on Q 42 at 3.5 GHz at the slow corner, 66 at typical

* BIAS OF THE SWITCHED NODES
XMD a c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ grounds a, and b through the switch, when on
XMUA a c vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   $ lifts a and b to vdd when off, weak so its loss through the coupling cap stays small
XMUB b c vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* WIRE
Cwa a vss 0.5f   $ wire estimate
Cwb b vss 0.5f   $ wire estimate
.ends dco_coarse_unit

.subckt dco_coarse vdd vss outp outn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39
+ c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62
* UNITS
XU0 vdd vss outp outn c0 dco_coarse_unit
XU1 vdd vss outp outn c1 dco_coarse_unit
XU2 vdd vss outp outn c2 dco_coarse_unit
XU3 vdd vss outp outn c3 dco_coarse_unit
XU4 vdd vss outp outn c4 dco_coarse_unit
XU5 vdd vss outp outn c5 dco_coarse_unit
XU6 vdd vss outp outn c6 dco_coarse_unit
XU7 vdd vss outp outn c7 dco_coarse_unit
XU8 vdd vss outp outn c8 dco_coarse_unit
XU9 vdd vss outp outn c9 dco_coarse_unit
XU10 vdd vss outp outn c10 dco_coarse_unit
XU11 vdd vss outp outn c11 dco_coarse_unit
XU12 vdd vss outp outn c12 dco_coarse_unit
XU13 vdd vss outp outn c13 dco_coarse_unit
XU14 vdd vss outp outn c14 dco_coarse_unit
XU15 vdd vss outp outn c15 dco_coarse_unit
XU16 vdd vss outp outn c16 dco_coarse_unit
XU17 vdd vss outp outn c17 dco_coarse_unit
XU18 vdd vss outp outn c18 dco_coarse_unit
XU19 vdd vss outp outn c19 dco_coarse_unit
XU20 vdd vss outp outn c20 dco_coarse_unit
XU21 vdd vss outp outn c21 dco_coarse_unit
XU22 vdd vss outp outn c22 dco_coarse_unit
XU23 vdd vss outp outn c23 dco_coarse_unit
XU24 vdd vss outp outn c24 dco_coarse_unit
XU25 vdd vss outp outn c25 dco_coarse_unit
XU26 vdd vss outp outn c26 dco_coarse_unit
XU27 vdd vss outp outn c27 dco_coarse_unit
XU28 vdd vss outp outn c28 dco_coarse_unit
XU29 vdd vss outp outn c29 dco_coarse_unit
XU30 vdd vss outp outn c30 dco_coarse_unit
XU31 vdd vss outp outn c31 dco_coarse_unit
XU32 vdd vss outp outn c32 dco_coarse_unit
XU33 vdd vss outp outn c33 dco_coarse_unit
XU34 vdd vss outp outn c34 dco_coarse_unit
XU35 vdd vss outp outn c35 dco_coarse_unit
XU36 vdd vss outp outn c36 dco_coarse_unit
XU37 vdd vss outp outn c37 dco_coarse_unit
XU38 vdd vss outp outn c38 dco_coarse_unit
XU39 vdd vss outp outn c39 dco_coarse_unit
XU40 vdd vss outp outn c40 dco_coarse_unit
XU41 vdd vss outp outn c41 dco_coarse_unit
XU42 vdd vss outp outn c42 dco_coarse_unit
XU43 vdd vss outp outn c43 dco_coarse_unit
XU44 vdd vss outp outn c44 dco_coarse_unit
XU45 vdd vss outp outn c45 dco_coarse_unit
XU46 vdd vss outp outn c46 dco_coarse_unit
XU47 vdd vss outp outn c47 dco_coarse_unit
XU48 vdd vss outp outn c48 dco_coarse_unit
XU49 vdd vss outp outn c49 dco_coarse_unit
XU50 vdd vss outp outn c50 dco_coarse_unit
XU51 vdd vss outp outn c51 dco_coarse_unit
XU52 vdd vss outp outn c52 dco_coarse_unit
XU53 vdd vss outp outn c53 dco_coarse_unit
XU54 vdd vss outp outn c54 dco_coarse_unit
XU55 vdd vss outp outn c55 dco_coarse_unit
XU56 vdd vss outp outn c56 dco_coarse_unit
XU57 vdd vss outp outn c57 dco_coarse_unit
XU58 vdd vss outp outn c58 dco_coarse_unit
XU59 vdd vss outp outn c59 dco_coarse_unit
XU60 vdd vss outp outn c60 dco_coarse_unit
XU61 vdd vss outp outn c61 dco_coarse_unit
XU62 vdd vss outp outn c62 dco_coarse_unit

* WIRE
Cwp outp vss 15f   $ wire estimate, 150 um tank bus along the units
Cwn outn vss 15f   $ wire estimate
.ends dco_coarse
