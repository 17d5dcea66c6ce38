.subckt dco_core vdd vss outp outn itail en wn=60u wp=120u tail_ratio=46
* NMOS CROSS-COUPLED PAIR
XMN1 outp outn tail vss sg13_lv_nmos w={wn} l=0.13u ng=6 as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}   $ carries 4 mA with the PMOS pair inside the 1.14 V stack
XMN2 outn outp tail vss sg13_lv_nmos w={wn} l=0.13u ng=6 as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}

* PMOS CROSS-COUPLED PAIR
XMP1 outp outn vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=12 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}   $ 2x WN for near equal gm, so each node rises and falls alike
XMP2 outn outp vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=12 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}

* TAIL MIRROR
* Keep the tail short. At L = 0.5u its gate loads itail with 2.5 pF and the swing takes 3 ns to settle.
XMD itail itail vss vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u   $ near weak inversion, so the tail needs little headroom
XMT tail itail vss vss sg13_lv_nmos w={8u*tail_ratio} l=0.26u ng={2*tail_ratio} as={8u*tail_ratio*0.29u} ad={8u*tail_ratio*0.29u} ps={2*(8u*tail_ratio+0.29u)} pd={2*(8u*tail_ratio+0.29u)}   $ tail_ratio x 100 uA

* ENABLE
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMOFF itail enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ shunts the bias current and grounds the mirror when off

* WIRE
Ctail tail vss 10f   $ wire estimate, tail strap
.ends dco_core
