.subckt bias vdd vss en itail icml ibuf_div ibuf_out
* ENABLE
XMPen en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ minimum inverter, drives two gates
XMNen en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BETA MULTIPLIER
XMN1 nb nb vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u       $ K = 1, 2 um fingers, weak to moderate inversion
XMN2 nd nb ns vss sg13_lv_nmos w=32u l=2u ng=16 as=9.28p ad=9.28p ps=64.58u pd=64.58u      $ K = 4, same fingers as MN1
XR1 ns vss vss rppd w=1u l=15.1u                                                          $ 25 uA PTAT core at typical
XMC2 pb casc nd vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u    $ cascode, holds MN2 drain near nb over supply
XMP1 nb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=4.64p ps=32.58u pd=32.58u      $ two 8 um units, 25 uA
XMP2 pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=4.64p ps=32.58u pd=32.58u      $ two 8 um units, 25 uA

* CASCODE BIAS
XMP3 casc pb vdd vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u          $ one 8 um unit, 12.5 uA
XMC3 casc casc cb vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u        $ replica of MC2 at the same current density
XMN3 cb cb vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u        $ replica of MN1 at the same current density

* START-UP
* With no current in the core, nb is low and st is high, so the kick path pulls pb down and nb up.
XMPst st vss vdd vdd sg13_lv_pmos w=0.5u l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u        $ weak pull-up, about 1 uA
XMNst st nb vss vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u           $ overpowers the pull-up once nb is up
XMNkick kick st pb vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ strong kick, pulls pb well below vdd
XMNkick_en kick en nb vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u    $ opens the kick path while disabled

* PTAT SHARE
XMNptat pout nb vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u         $ one MN1 finger, 6.8 uA of the 24.5 uA sum at typical

* CTAT SHARE
* The stack sits at two NMOS Vgs, and the follower at three times its current density drops one
* Vgs, so R2 carries about Vgs/R2. The stack takes its current from the summed line, so the Vgs
* is taken at a nearly constant current and falls about 0.45 mV/K.
XMPstack stack_top pout vdd vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u          $ half an output unit, about 6 uA
XMNstack2 stack_top stack_top stack_mid vss sg13_lv_nmos w=8u l=1u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u   $ weak inversion at 6 uA, largest Vgs slope
XMNstack1 stack_mid stack_mid vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMNfollow pout stack_top ctat vss sg13_lv_nmos w=24u l=1u ng=12 as=6.96p ad=6.96p ps=48.58u pd=48.58u   $ 3x the stack device for 3x its current
XR2 ctat vss vss rppd w=1u l=65u                                                                       $ 17.7 uA at typical, sets the CTAT share

* SUMMED LINE
XMPsum pout pout vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=4.64p ps=32.58u pd=32.58u      $ two 8 um units, 25 uA, flat over temperature

* POWER-DOWN
XMPoff pb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u         $ holds the core PMOS gates at vdd
XMPoff_out pout en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ holds the output gates at vdd
XMNoff nb en_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ holds the NMOS gate line at vss

* OUTPUT MIRRORS
XMP_itail itail pout vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=18.56p ad=18.56p ps=128.6u pd=128.6u        $ eight 8 um units, 100 uA
XMP_icml icml pout vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=18.56p ad=18.56p ps=128.6u pd=128.6u          $ eight 8 um units, 100 uA
XMP_ibuf_div ibuf_div pout vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=18.56p ad=18.56p ps=128.6u pd=128.6u  $ eight 8 um units, 100 uA
XMP_ibuf_out ibuf_out pout vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=18.56p ad=18.56p ps=128.6u pd=128.6u  $ eight 8 um units, 100 uA

* WIRE
Cpout pout vss 30f     $ wire estimate, 200 um of Metal2 to the four output mirrors
Cpb pb vss 5f          $ wire estimate, core gate line
.ends
