.subckt refbuf vdd vss ref_in ref clk_ctl
* INPUT INVERTER
XMP1 n1 ref_in vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=13.92p ad=13.92p ps=96.58u pd=96.58u   $ wide for low input-referred noise on the slow pad edge
XMN1 n1 ref_in vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=6.96p ad=6.96p ps=48.58u pd=48.58u   $ half the PMOS, trip point near vdd/2

* REF DRIVER
XMP2 ref n1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=6.96p ad=6.96p ps=48.58u pd=48.58u      $ fast ref edge, keeps the stage's own jitter low
XMN2 ref n1 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=3.48p ad=3.48p ps=24.58u pd=24.58u        $ half the PMOS, equal edges

* CLK_CTL DRIVER
XMP3 n3 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u               $ small, keeps load off n1
XMN3 n3 n1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u               $ half the PMOS
XMP4 clk_ctl n3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u   $ drives the logic clock tree and TDC clear
XMN4 clk_ctl n3 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u           $ half the PMOS

* WIRE
Cn1 n1 vss 2f      $ wire estimate, 15 um of Metal2
.ends
