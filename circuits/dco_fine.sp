.subckt dco_fine vdd vss outp outn f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
* Every varactor is one finger of the same size, repeated with m, so all bits track over corners.
* One finger on one tank node is one LSB, which is why f0 sits on outp alone.
* Control high depletes the channel and lowers C, so a higher code raises the frequency.
* BINARY LSBS
XF0P f0 outp f0 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=1   $ minimum finger, 0.92 fF of swing per finger for a 120 kHz LSB
XF1P f1 outp f1 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=1
XF1N f1 outn f1 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=1
XF2P f2 outp f2 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=2
XF2N f2 outn f2 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=2
XF3P f3 outp f3 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=4
XF3N f3 outn f3 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=4
XF4P f4 outp f4 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=8
XF4N f4 outn f4 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=8

* THERMOMETER MSBS
XT0P t0 outp t0 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16   $ 32 LSB
XT0N t0 outn t0 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT1P t1 outp t1 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT1N t1 outn t1 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT2P t2 outp t2 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT2N t2 outn t2 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT3P t3 outp t3 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT3N t3 outn t3 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT4P t4 outp t4 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT4N t4 outn t4 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT5P t5 outp t5 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT5N t5 outn t5 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT6P t6 outp t6 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT6N t6 outn t6 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT7P t7 outp t7 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT7N t7 outn t7 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT8P t8 outp t8 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT8N t8 outn t8 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT9P t9 outp t9 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT9N t9 outn t9 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT10P t10 outp t10 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT10N t10 outn t10 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT11P t11 outp t11 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT11N t11 outn t11 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT12P t12 outp t12 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT12N t12 outn t12 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT13P t13 outp t13 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT13N t13 outn t13 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT14P t14 outp t14 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16
XT14N t14 outn t14 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 rfmode=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m=16

* WIRE
Cwp outp vss 5f   $ wire estimate, 50 um tank bus
Cwn outn vss 5f   $ wire estimate
* At 2 fF the fast buffer edge on the one-finger f0 node stalled the transient step in some bands.
Cwf0 f0 vss 10f   $ wire estimate, 80 um control line from its buffer
Cwf1 f1 vss 10f   $ wire estimate
Cwf2 f2 vss 10f   $ wire estimate
Cwf3 f3 vss 10f   $ wire estimate
Cwf4 f4 vss 10f   $ wire estimate
Cwt0 t0 vss 10f   $ wire estimate
Cwt1 t1 vss 10f   $ wire estimate
Cwt2 t2 vss 10f   $ wire estimate
Cwt3 t3 vss 10f   $ wire estimate
Cwt4 t4 vss 10f   $ wire estimate
Cwt5 t5 vss 10f   $ wire estimate
Cwt6 t6 vss 10f   $ wire estimate
Cwt7 t7 vss 10f   $ wire estimate
Cwt8 t8 vss 10f   $ wire estimate
Cwt9 t9 vss 10f   $ wire estimate
Cwt10 t10 vss 10f   $ wire estimate
Cwt11 t11 vss 10f   $ wire estimate
Cwt12 t12 vss 10f   $ wire estimate
Cwt13 t13 vss 10f   $ wire estimate
Cwt14 t14 vss 10f   $ wire estimate
.ends dco_fine
