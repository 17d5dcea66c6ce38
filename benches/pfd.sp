pfd bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* REFERENCE AND DIVIDED CLOCK
* Rising edges every 10 ns from 2 ns. The divided edge is offset from the reference by
* +50 ps, +50 ps, -50 ps, +1 ps, -1 ps, +3 ns, -1 ns in cycles 0 to 6; rst_n is low in cycles 0 and 6.
Vref ref_src 0 PWL(0 0 2n 0 2.2n {vdd} 7n {vdd} 7.2n 0
+ 12n 0 12.2n {vdd} 17n {vdd} 17.2n 0
+ 22n 0 22.2n {vdd} 27n {vdd} 27.2n 0
+ 32n 0 32.2n {vdd} 37n {vdd} 37.2n 0
+ 42n 0 42.2n {vdd} 47n {vdd} 47.2n 0
+ 52n 0 52.2n {vdd} 57n {vdd} 57.2n 0
+ 62n 0 62.2n {vdd} 67n {vdd} 67.2n 0)
Vdiv div_src 0 PWL(0 0 2.05n 0 2.25n {vdd} 7.05n {vdd} 7.25n 0
+ 12.05n 0 12.25n {vdd} 17.05n {vdd} 17.25n 0
+ 21.95n 0 22.15n {vdd} 26.95n {vdd} 27.15n 0
+ 32.001n 0 32.201n {vdd} 37.001n {vdd} 37.201n 0
+ 41.999n 0 42.199n {vdd} 46.999n {vdd} 47.199n 0
+ 55n 0 55.2n {vdd} 60n {vdd} 60.2n 0
+ 61n 0 61.2n {vdd} 66n {vdd} 66.2n 0)
Vrst rst_src 0 PWL(0 0 9n 0 9.2n {vdd} 58.8n {vdd} 59n 0)
Rref ref_src ref_drv 50
Rdiv div_src div_drv 50
Rrst rst_src rst_drv 50
Xbuf_ref ref ref_drv vdrv 0 sg13g2_buf_1
Xbuf_div div div_drv vdrv 0 sg13g2_buf_1
Xbuf_rst rst_n rst_drv vdrv 0 sg13g2_buf_1

Xdut vdd 0 ref div rst_n up dn pfd

* TDC INPUTS AND THE LOGIC
* up starts the TDC line and dn stops it through identical input latches, each estimated here
* as a 1 um / 2 um gate pair. The logic samples up through one kit buffer.
XMup_n up_tdc up 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u          $ TDC start latch input estimate
XMup_p up_tdc up vdrv vdrv sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdn_n dn_tdc dn 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u          $ TDC stop latch input estimate
XMdn_p dn_tdc dn vdrv vdrv sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xup_s up_s up vdrv 0 sg13g2_buf_1          $ up to the logic
Cup up 0 3f                                $ wire estimate, 20 um to the TDC
Cdn dn 0 3f                                $ wire estimate, 20 um to the TDC

.csparam half={vdd/2} supply={vdd}

.control
tran 1p 70n 0 5p
let both = (v(up) + v(dn) - abs(v(up) - v(dn)))/2

* OVERLAP IN CYCLES 1 TO 5
foreach k 1 2 3 4 5
  let td = $k*10n
  meas tran overlap_$k trig both val=half rise=1 td=$&td targ both val=half fall=1 td=$&td
end
let overlap = vector(5)
let overlap[0] = overlap_1
let overlap[1] = overlap_2
let overlap[2] = overlap_3
let overlap[3] = overlap_4
let overlap[4] = overlap_5
let reset_pulse_ps = vecmin(overlap)*1e12

* WIDTHS AT +50 PS AND -50 PS
foreach k 1 2
  let td = $k*10n
  meas tran width_up_$k trig v(up) val=half rise=1 td=$&td targ v(up) val=half fall=1 td=$&td
  meas tran width_dn_$k trig v(dn) val=half rise=1 td=$&td targ v(dn) val=half fall=1 td=$&td
end
let up_width_ps = width_up_1*1e12
let dn_width_ps = width_dn_2*1e12
let lead_plus_50ps_ps = (width_up_1 - width_dn_1)*1e12
let lead_minus_50ps_ps = (width_dn_2 - width_up_2)*1e12

* DEAD ZONE AT +1 PS AND -1 PS
foreach k 3 4
  let td = $k*10n
  meas tran width_up_$k trig v(up) val=half rise=1 td=$&td targ v(up) val=half fall=1 td=$&td
  meas tran width_dn_$k trig v(dn) val=half rise=1 td=$&td targ v(dn) val=half fall=1 td=$&td
end
let lead_plus_1ps_ps = (width_up_3 - width_dn_3)*1e12
let lead_minus_1ps_ps = (width_dn_4 - width_up_4)*1e12
let offset_ps = (lead_plus_1ps_ps - lead_minus_1ps_ps)/2
let cycle_3 = (time ge 30n)*(time lt 40n)
let cycle_4 = (time ge 40n)*(time lt 50n)
let peaks = vector(4)
let peaks[0] = vecmax(v(up)*cycle_3)
let peaks[1] = vecmax(v(dn)*cycle_3)
let peaks[2] = vecmax(v(up)*cycle_4)
let peaks[3] = vecmax(v(dn)*cycle_4)
let dead_zone_ok = (vecmin(peaks) gt 0.9*supply) and (lead_plus_1ps_ps gt 0) and (lead_minus_1ps_ps gt 0)

* OUTPUTS HELD LOW WHILE RST_N IS LOW
let window = (time ge 0.5n)*(time lt 11.9n) + (time ge 59.5n)
let rst_ok = (vecmax(v(up)*window) lt 0.1*supply) and (vecmax(v(dn)*window) lt 0.1*supply)

* POWER
meas tran charge integ i(vdd) from=10n to=60n
let power_uw = -charge/50n*supply*1e6

echo "reset_pulse_ps = $&reset_pulse_ps"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "lead_plus_50ps_ps = $&lead_plus_50ps_ps"
echo "lead_minus_50ps_ps = $&lead_minus_50ps_ps"
echo "lead_plus_1ps_ps = $&lead_plus_1ps_ps"
echo "lead_minus_1ps_ps = $&lead_minus_1ps_ps"
echo "offset_ps = $&offset_ps"
echo "dead_zone_ok = $&dead_zone_ok"
echo "rst_ok = $&rst_ok"
echo "power_uw = $&power_uw"
.endc
.end
