.subckt dco_fine vdd vss outp outn f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
* Every varactor finger is 1 um wide, so the capacitance step follows the drawn width and not
* the fringe term that the kit model adds to narrow fingers. One finger on one tank node is two
* LSBs, and f0 is the difference of a wider and a narrower finger switched in opposite senses.
* Control high depletes the channel and lowers C, so a higher code raises the frequency.

* LSB DIFFERENCE PAIR
XF0A f0 outn f0 vss sg13_lv_nmos w=1.7u l=0.16u ng=1 rfmode=1 as=0.493p ad=0.493p ps=3.98u pd=3.98u m=1   $ 0.7 um wider than its partner, half a finger of step
XF0B f0b outn f0b vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=1   $ switched against F0A, cancels its width offset
XMF0P f0b f0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMF0N f0b f0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BINARY BITS
XF1P f1 outp f1 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=1   $ 1 um finger, two LSBs on one node
XF2P f2 outp f2 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=1
XF2N f2 outn f2 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=1
XF3P f3 outp f3 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=2
XF3N f3 outn f3 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=2
XF4P f4 outp f4 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=4
XF4N f4 outn f4 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=4

* THERMOMETER UNITS
XT0P t0 outp t0 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8   $ 32 LSB
XT0N t0 outn t0 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT1P t1 outp t1 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT1N t1 outn t1 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT2P t2 outp t2 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT2N t2 outn t2 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT3P t3 outp t3 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT3N t3 outn t3 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT4P t4 outp t4 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT4N t4 outn t4 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT5P t5 outp t5 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT5N t5 outn t5 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT6P t6 outp t6 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT6N t6 outn t6 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT7P t7 outp t7 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT7N t7 outn t7 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT8P t8 outp t8 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT8N t8 outn t8 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT9P t9 outp t9 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT9N t9 outn t9 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT10P t10 outp t10 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT10N t10 outn t10 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT11P t11 outp t11 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT11N t11 outn t11 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT12P t12 outp t12 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT12N t12 outn t12 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT13P t13 outp t13 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT13N t13 outn t13 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT14P t14 outp t14 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8
XT14N t14 outn t14 vss sg13_lv_nmos w=1u l=0.16u ng=1 rfmode=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8

* WIRE
Cwp outp vss 8f   $ wire estimate, 80 um tank bus
Cwn outn vss 8f   $ wire estimate
Cwf0b f0b vss 2f   $ wire estimate, local inverter to F0B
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
