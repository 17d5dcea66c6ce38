.subckt dco vdd vss outp outn itail en a0 a1 a2 a3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39
+ c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62
+ f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
* TANK
Xcoil outp outn coil
XCF1 outp outn cap_cmim w=19.65u l=19.65u   $ fixed tank capacitance, sets the top of the range
XCF2 outn outp cap_cmim w=19.65u l=19.65u   $ second half reversed to balance the plate parasitics

* ACTIVE CORE
Xcore vdd vss outp outn itail en a0 a1 a2 a3 dco_core

* COARSE BANK
Xcoarse vdd vss outp outn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39
+ c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62
+ dco_coarse

* FINE BANK
Xfine vdd vss outp outn f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 dco_fine

* WIRE
Cwp outp vss 10f   $ wire estimate, 100 um of top metal to the coil
Cwn outn vss 10f   $ wire estimate
.ends dco
