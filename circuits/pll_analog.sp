.subckt pll_analog vdd vss ref_in clk_out clk_ctl div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done up_hold
+ swing_high lbias_en ldco_en ltdc_en ldiv_rst lpfd_rst_n la0 la1 la2 la3 lf0 lf1 lf2 lf3 lf4 lt0
+ lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8
+ lc9 lc10 lc11 lc12 lc13 lc14 lc15 lc16 lc17 lc18 lc19 lc20 lc21 lc22 lc23 lc24 lc25 lc26 lc27
+ lc28 lc29 lc30 lc31 lc32 lc33 lc34 lc35 lc36 lc37 lc38 lc39 lc40 lc41 lc42 lc43 lc44 lc45 lc46
+ lc47 lc48 lc49 lc50 lc51 lc52 lc53 lc54 lc55 lc56 lc57 lc58 lc59 lc60 lc61 lc62

* REFERENCE AND DETECTOR
xrefbuf vdd vss ref_in ref clk_ctl refbuf
xpfd vdd vss ref div pfd_rst_n up dn pfd
xtdc vdd vss up dn clk_ctl tdc_en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done up_hold tdc_line

* OSCILLATOR
xdco vdd vss outp outn itail dco_en a0 a1 a2 a3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38
+ c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62
+ f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 dco
Cw_outp outp vss 15f   $ wire estimate, 60 um of Metal5 to the dividers
Cw_outn outn vss 15f   $ wire estimate, 60 um of Metal5 to the dividers
xswing vdd vss outp outn dco_en swing_high swing_det

* DIVIDERS AND OUTPUT BUFFER
xdiv vdd vss outp outn div_rst div icml ibuf_div div_chain
xclkbuf vdd vss outp outn clk_out ibuf_out cml2cmos
Cw_div div vss 10f   $ wire estimate, divided clock to the detector and the logic

* BIAS
xbias vdd vss bias_en itail icml ibuf_div ibuf_out bias

* LOGIC INTERFACE
xbuf_bias_en bias_en lbias_en vdd vss sg13g2_buf_1
xbuf_dco_en dco_en ldco_en vdd vss sg13g2_buf_1
xbuf_tdc_en tdc_en ltdc_en vdd vss sg13g2_buf_1
xbuf_div_rst div_rst ldiv_rst vdd vss sg13g2_buf_1
xbuf_pfd_rst_n pfd_rst_n lpfd_rst_n vdd vss sg13g2_buf_1
xbuf_a0 a0 la0 vdd vss sg13g2_buf_1
xbuf_a1 a1 la1 vdd vss sg13g2_buf_1
xbuf_a2 a2 la2 vdd vss sg13g2_buf_1
xbuf_a3 a3 la3 vdd vss sg13g2_buf_1
xbuf_c0 c0 lc0 vdd vss sg13g2_buf_1
xbuf_c1 c1 lc1 vdd vss sg13g2_buf_1
xbuf_c2 c2 lc2 vdd vss sg13g2_buf_1
xbuf_c3 c3 lc3 vdd vss sg13g2_buf_1
xbuf_c4 c4 lc4 vdd vss sg13g2_buf_1
xbuf_c5 c5 lc5 vdd vss sg13g2_buf_1
xbuf_c6 c6 lc6 vdd vss sg13g2_buf_1
xbuf_c7 c7 lc7 vdd vss sg13g2_buf_1
xbuf_c8 c8 lc8 vdd vss sg13g2_buf_1
xbuf_c9 c9 lc9 vdd vss sg13g2_buf_1
xbuf_c10 c10 lc10 vdd vss sg13g2_buf_1
xbuf_c11 c11 lc11 vdd vss sg13g2_buf_1
xbuf_c12 c12 lc12 vdd vss sg13g2_buf_1
xbuf_c13 c13 lc13 vdd vss sg13g2_buf_1
xbuf_c14 c14 lc14 vdd vss sg13g2_buf_1
xbuf_c15 c15 lc15 vdd vss sg13g2_buf_1
xbuf_c16 c16 lc16 vdd vss sg13g2_buf_1
xbuf_c17 c17 lc17 vdd vss sg13g2_buf_1
xbuf_c18 c18 lc18 vdd vss sg13g2_buf_1
xbuf_c19 c19 lc19 vdd vss sg13g2_buf_1
xbuf_c20 c20 lc20 vdd vss sg13g2_buf_1
xbuf_c21 c21 lc21 vdd vss sg13g2_buf_1
xbuf_c22 c22 lc22 vdd vss sg13g2_buf_1
xbuf_c23 c23 lc23 vdd vss sg13g2_buf_1
xbuf_c24 c24 lc24 vdd vss sg13g2_buf_1
xbuf_c25 c25 lc25 vdd vss sg13g2_buf_1
xbuf_c26 c26 lc26 vdd vss sg13g2_buf_1
xbuf_c27 c27 lc27 vdd vss sg13g2_buf_1
xbuf_c28 c28 lc28 vdd vss sg13g2_buf_1
xbuf_c29 c29 lc29 vdd vss sg13g2_buf_1
xbuf_c30 c30 lc30 vdd vss sg13g2_buf_1
xbuf_c31 c31 lc31 vdd vss sg13g2_buf_1
xbuf_c32 c32 lc32 vdd vss sg13g2_buf_1
xbuf_c33 c33 lc33 vdd vss sg13g2_buf_1
xbuf_c34 c34 lc34 vdd vss sg13g2_buf_1
xbuf_c35 c35 lc35 vdd vss sg13g2_buf_1
xbuf_c36 c36 lc36 vdd vss sg13g2_buf_1
xbuf_c37 c37 lc37 vdd vss sg13g2_buf_1
xbuf_c38 c38 lc38 vdd vss sg13g2_buf_1
xbuf_c39 c39 lc39 vdd vss sg13g2_buf_1
xbuf_c40 c40 lc40 vdd vss sg13g2_buf_1
xbuf_c41 c41 lc41 vdd vss sg13g2_buf_1
xbuf_c42 c42 lc42 vdd vss sg13g2_buf_1
xbuf_c43 c43 lc43 vdd vss sg13g2_buf_1
xbuf_c44 c44 lc44 vdd vss sg13g2_buf_1
xbuf_c45 c45 lc45 vdd vss sg13g2_buf_1
xbuf_c46 c46 lc46 vdd vss sg13g2_buf_1
xbuf_c47 c47 lc47 vdd vss sg13g2_buf_1
xbuf_c48 c48 lc48 vdd vss sg13g2_buf_1
xbuf_c49 c49 lc49 vdd vss sg13g2_buf_1
xbuf_c50 c50 lc50 vdd vss sg13g2_buf_1
xbuf_c51 c51 lc51 vdd vss sg13g2_buf_1
xbuf_c52 c52 lc52 vdd vss sg13g2_buf_1
xbuf_c53 c53 lc53 vdd vss sg13g2_buf_1
xbuf_c54 c54 lc54 vdd vss sg13g2_buf_1
xbuf_c55 c55 lc55 vdd vss sg13g2_buf_1
xbuf_c56 c56 lc56 vdd vss sg13g2_buf_1
xbuf_c57 c57 lc57 vdd vss sg13g2_buf_1
xbuf_c58 c58 lc58 vdd vss sg13g2_buf_1
xbuf_c59 c59 lc59 vdd vss sg13g2_buf_1
xbuf_c60 c60 lc60 vdd vss sg13g2_buf_1
xbuf_c61 c61 lc61 vdd vss sg13g2_buf_1
xbuf_c62 c62 lc62 vdd vss sg13g2_buf_1
xbuf_f0 f0 lf0 vdd vss sg13g2_buf_1
xbuf_f1 f1 lf1 vdd vss sg13g2_buf_1
xbuf_f2 f2 lf2 vdd vss sg13g2_buf_1
xbuf_f3 f3 lf3 vdd vss sg13g2_buf_1
xbuf_f4 f4 lf4 vdd vss sg13g2_buf_1
xbuf_t0 t0 lt0 vdd vss sg13g2_buf_1
xbuf_t1 t1 lt1 vdd vss sg13g2_buf_1
xbuf_t2 t2 lt2 vdd vss sg13g2_buf_1
xbuf_t3 t3 lt3 vdd vss sg13g2_buf_1
xbuf_t4 t4 lt4 vdd vss sg13g2_buf_1
xbuf_t5 t5 lt5 vdd vss sg13g2_buf_1
xbuf_t6 t6 lt6 vdd vss sg13g2_buf_1
xbuf_t7 t7 lt7 vdd vss sg13g2_buf_1
xbuf_t8 t8 lt8 vdd vss sg13g2_buf_1
xbuf_t9 t9 lt9 vdd vss sg13g2_buf_1
xbuf_t10 t10 lt10 vdd vss sg13g2_buf_1
xbuf_t11 t11 lt11 vdd vss sg13g2_buf_1
xbuf_t12 t12 lt12 vdd vss sg13g2_buf_1
xbuf_t13 t13 lt13 vdd vss sg13g2_buf_1
xbuf_t14 t14 lt14 vdd vss sg13g2_buf_1
.ends pll_analog
