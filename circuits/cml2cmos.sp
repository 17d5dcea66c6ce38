.subckt cml2cmos vdd vss inp inn out ibias

* BIAS MIRROR
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ same diode as in cml_div2
XMM pbias ibias vss vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ 1:1, 100 uA into the PMOS diode
XMD pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ half of each input PMOS, so about 200 uA a side

* CURRENT-BIASED INPUT STAGE
* At ss, 1.14 V and -40 C a self-biased inverter carries only 8 uA at its trip point and has no
* gain at 3.2 GHz. This stage is a push-pull pair whose current comes from the bias block, so
* its gm does not collapse at low supply and cold. The NMOS gate is held by feedback from the
* output and the PMOS gate by the mirror, each through its own coupling capacitor.
XCNP inp gnp cap_cmim w=5u l=5u   $ about 40 fF, small because the tank sees this input
XCNN inn gnn cap_cmim w=5u l=5u
XCPP inp gpp cap_cmim w=5u l=5u
XCPN inn gpn cap_cmim w=5u l=5u
XRSP sp gnp vss rppd w=0.5u l=80u   $ 41 kohm self-bias, long so that its Miller load on the tank stays small
XRSN sn gnn vss rppd w=0.5u l=80u
XRPP gpp pbias vss rppd w=0.5u l=80u   $ 41 kohm from the mirror gate line
XRPN gpn pbias vss rppd w=0.5u l=80u
XMPSP sp gpp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u   $ 150 to 220 uA over the corners, driven as well as biased, so both edges are alike
XMNSP sp gnp vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.74p ad=1.74p ps=12.58u pd=12.58u   $ 1.3 to 1.9 mS in every corner, with the PMOS about 3 mS together
XMPSN sn gpn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMNSN sn gnn vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.74p ad=1.74p ps=12.58u pd=12.58u

* INTERSTAGE COUPLING
* The input stage output sits at the NMOS Vgs, not at the inverter trip point, so it is coupled
* again and the next inverter finds its own trip point. This keeps the duty near 50%.
XCP sp ap cap_cmim w=8u l=8u   $ 97 fF, about 10x the first inverter input
XCN sn an cap_cmim w=8u l=8u

* SELF-BIASED INVERTERS
XMP1 bp ap vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=2 as=1.1p ad=1.1p ps=8.18u pd=8.18u   $ 1.9x NMOS, trip point near vdd/2
XMN1 bp ap vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP1N bn an vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=2 as=1.1p ad=1.1p ps=8.18u pd=8.18u
XMN1N bn an vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRFP bp ap vss rppd w=0.5u l=60u   $ 31 kohm, holds the input at the trip point
XRFN bn an vss rppd w=0.5u l=60u

* SECOND STAGE
XMP2 cp bp vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=2 as=1.1p ad=1.1p ps=8.18u pd=8.18u   $ same ratio as the first stage, so the same trip point
XMN2 cp bp vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP2N cn bn vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=2 as=1.1p ad=1.1p ps=8.18u pd=8.18u
XMN2N cn bn vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* CROSS COUPLING
* Keep this pair weak. At twice these widths it latches against the second stage at ss and
* -40 C, and the two paths settle into unequal swings with 40% duty.
XMPXP cn cp vdd vdd sg13_lv_pmos w=0.48u l=0.13u as=0.139p ad=0.139p ps=1.54u pd=1.54u   $ 1/8 of the second stage, keeps cp and cn in antiphase
XMNXP cn cp vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.0725p ad=0.0725p ps=1.08u pd=1.08u
XMPXN cp cn vdd vdd sg13_lv_pmos w=0.48u l=0.13u as=0.139p ad=0.139p ps=1.54u pd=1.54u
XMNXN cp cn vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.0725p ad=0.0725p ps=1.08u pd=1.08u

* OUTPUT DRIVER
* Wide devices are split into fingers of about 2 um. A single 30 um finger is modelled
* about twice as slow and left the output short of the rails at the slow corner.
XMP3 dp cp vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=5 as=2.75p ad=2.75p ps=19.58u pd=19.58u   $ fanout 2.5
XMN3 dp cp vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMP3N dn cn vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=5 as=2.75p ad=2.75p ps=19.58u pd=19.58u   $ dummy, matches the load on cn
XMN3N dn cn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMP4 out dp vdd vdd sg13_lv_pmos w=26.6u l=0.13u ng=13 as=7.71p ad=7.71p ps=53.78u pd=53.78u   $ 200 fF rail to rail at 3.2 GHz, slow corner
XMN4 out dp vss vss sg13_lv_nmos w=14u l=0.13u ng=7 as=4.06p ad=4.06p ps=28.58u pd=28.58u

* WIRE
Cwsp sp vss 1f   $ wire estimate
Cwsn sn vss 1f   $ wire estimate
Cwap ap vss 1f   $ wire estimate
Cwan an vss 1f   $ wire estimate
Cwbp bp vss 1f   $ wire estimate
Cwbn bn vss 1f   $ wire estimate
Cwcp cp vss 1f   $ wire estimate
Cwcn cn vss 1f   $ wire estimate
Cwdp dp vss 2f   $ wire estimate
Cwdn dn vss 2f   $ wire estimate
.ends
