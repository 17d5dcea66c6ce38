bias bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* ENABLE FROM THE LOGIC
* en rises at 200 ns and falls at 2.2 us.
Ven en_src 0 PWL(0 0 200n 0 200.5n {vdd} 2.2u {vdd} 2.2005u 0)
Ren en_src en_drv 50
Xbuf_en en en_drv vdrv 0 sg13g2_buf_1

Xdut vdd 0 en itail icml ibuf_div ibuf_out bias

* RECEIVING MIRRORS
Vsense_tail itail tail_in 0
Vsense_cml icml cml_in 0
Vsense_div ibuf_div div_in 0
Vsense_out ibuf_out out_in 0
XMtail tail_in tail_in 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u   $ DCO tail diode
XMcml cml_in cml_in 0 0 sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u         $ cml_div2 bias diode
XMdiv div_in div_in 0 0 sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u         $ cml2cmos bias diode
XMout out_in out_in 0 0 sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u         $ cml2cmos bias diode
Ctail itail 0 20f     $ wire estimate, 150 um to the DCO
Ccml icml 0 20f       $ wire estimate, 150 um to the divider
Cdiv ibuf_div 0 20f   $ wire estimate, 150 um to the divider buffer
Cout ibuf_out 0 20f   $ wire estimate, 150 um to the output buffer

.csparam half={vdd/2} supply={vdd}

.control
tran 0.5n 4u 0 2n
meas tran t_en_rise when v(en)=half rise=1

* CURRENTS AT THE END OF THE ENABLED WINDOW
meas tran i_tail find i(vsense_tail) at=2.19u
meas tran i_cml find i(vsense_cml) at=2.19u
meas tran i_div find i(vsense_div) at=2.19u
meas tran i_out find i(vsense_out) at=2.19u
meas tran i_supply find i(vdd) at=2.19u
let itail_ua = i_tail*1e6
let icml_ua = i_cml*1e6
let ibuf_div_ua = i_div*1e6
let ibuf_out_ua = i_out*1e6
let power_uw = -i_supply*supply*1e6
let outputs = vector(4)
let outputs[0] = itail_ua
let outputs[1] = icml_ua
let outputs[2] = ibuf_div_ua
let outputs[3] = ibuf_out_ua
let i_min_ua = vecmin(outputs)
let i_max_ua = vecmax(outputs)

* SETTLING TO 2 PERCENT
* The error is masked after 2.19 us so that the shutdown at 2.2 us is not taken as a crossing.
let enabled = time lt 2.19u
let error_tail = abs(i(vsense_tail)/i_tail - 1)*enabled
let error_cml = abs(i(vsense_cml)/i_cml - 1)*enabled
let error_div = abs(i(vsense_div)/i_div - 1)*enabled
let error_out = abs(i(vsense_out)/i_out - 1)*enabled
meas tran t_tail when error_tail=0.02 cross=last
meas tran t_cml when error_cml=0.02 cross=last
meas tran t_div when error_div=0.02 cross=last
meas tran t_out when error_out=0.02 cross=last
let settled = vector(4)
let settled[0] = t_tail
let settled[1] = t_cml
let settled[2] = t_div
let settled[3] = t_out
let settle_ns = (vecmax(settled) - t_en_rise)*1e9

* OFF CURRENT
* off_na is taken while en has been low since power-up. shutdown_na is taken 1.7 us after en falls,
* while the receiving diodes are still discharging through subthreshold current.
let disabled = (time ge 100n)*(time lt 200n)
let leak = vector(4)
let leak[0] = vecmax(abs(i(vsense_tail))*disabled)
let leak[1] = vecmax(abs(i(vsense_cml))*disabled)
let leak[2] = vecmax(abs(i(vsense_div))*disabled)
let leak[3] = vecmax(abs(i(vsense_out))*disabled)
let off_na = vecmax(leak)*1e9
meas tran i_tail_off find i(vsense_tail) at=3.9u
meas tran i_cml_off find i(vsense_cml) at=3.9u
meas tran i_div_off find i(vsense_div) at=3.9u
meas tran i_out_off find i(vsense_out) at=3.9u
let leak[0] = abs(i_tail_off)
let leak[1] = abs(i_cml_off)
let leak[2] = abs(i_div_off)
let leak[3] = abs(i_out_off)
let shutdown_na = vecmax(leak)*1e9

echo "itail_ua = $&itail_ua"
echo "icml_ua = $&icml_ua"
echo "ibuf_div_ua = $&ibuf_div_ua"
echo "ibuf_out_ua = $&ibuf_out_ua"
echo "i_min_ua = $&i_min_ua"
echo "i_max_ua = $&i_max_ua"
echo "settle_ns = $&settle_ns"
echo "off_na = $&off_na"
echo "shutdown_na = $&shutdown_na"
echo "power_uw = $&power_uw"
.endc
.end
