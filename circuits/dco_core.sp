.subckt dco_core vdd vss outp outn itail en a0 a1 a2 a3 wn=150u wp=135u
* NMOS CROSS-COUPLED PAIR
XMN1 outp outn tail vss sg13_lv_nmos w={wn} l=0.13u ng={wn/10u} as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}   $ 150 um lowers the NMOS gate-source voltage and leaves the tail its drain voltage
XMN2 outn outp tail vss sg13_lv_nmos w={wn} l=0.13u ng={wn/10u} as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}

* PMOS CROSS-COUPLED PAIR
XMP1 outp outn vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={wp/10u} as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}   $ WP/WN = 0.9: 120 um left band 63 at the detector threshold at tail code 15 at ss, 1.14 V, 125 C, and 150 um lifted the common mode so that the least swing fell below 0.30 V
XMP2 outn outp vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={wp/10u} as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}

* TAIL MIRROR
XMD itail itail vss vss sg13_lv_nmos w=16u l=0.26u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u   $ 4 um fingers, every tail device has the same finger
XMT tail itail vss vss sg13_lv_nmos w=256u l=0.26u ng=64 as=74.2p ad=74.2p ps=512.6u pd=512.6u   $ fixed 16 x itail, below the swing threshold at every corner

* SWITCHED TAIL UNITS
* One unit is 3 x itail. Every unit gate stays on the mirror gate and a series switch in its
* drain selects it. A switch in the gate path settled in 5 ns at ss and -40 C, which moved the
* swing through each amplitude-search trial. Every tail device has twice the width of the first
* core at the same ratio, which lowers the drain voltage that it needs at ss, 1.14 V, -40 C.
XMA0 d0 itail vss vss sg13_lv_nmos w=48u l=0.26u ng=12 as=13.9p ad=13.9p ps=96.58u pd=96.58u   $ 1 unit
XMA1 d1 itail vss vss sg13_lv_nmos w=96u l=0.26u ng=24 as=27.8p ad=27.8p ps=192.6u pd=192.6u   $ 2 units
XMA2 d2 itail vss vss sg13_lv_nmos w=192u l=0.26u ng=48 as=55.7p ad=55.7p ps=384.6u pd=384.6u   $ 4 units
XMA3 d3 itail vss vss sg13_lv_nmos w=384u l=0.26u ng=96 as=111p ad=111p ps=768.6u pd=768.6u   $ 8 units
XSA0 tail a0 d0 vss sg13_lv_nmos w=48u l=0.13u ng=12 as=13.9p ad=13.9p ps=96.58u pd=96.58u   $ as wide as its unit
XSA1 tail a1 d1 vss sg13_lv_nmos w=96u l=0.13u ng=24 as=27.8p ad=27.8p ps=192.6u pd=192.6u
XSA2 tail a2 d2 vss sg13_lv_nmos w=192u l=0.13u ng=48 as=55.7p ad=55.7p ps=384.6u pd=384.6u
XSA3 tail a3 d3 vss sg13_lv_nmos w=384u l=0.13u ng=96 as=111p ad=111p ps=768.6u pd=768.6u

* ENABLE
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMOFF itail enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ shunts the bias current and grounds the mirror when off

* WIRE
Ctail tail vss 40f   $ wire estimate, tail strap along five tail devices and four switches
Cgate itail vss 20f   $ wire estimate, mirror gate line along the tail devices
.ends dco_core
