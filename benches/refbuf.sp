refbuf bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* PAD SOURCE
* The source resistor is made noiseless so that .noise shows only the noise added by refbuf.
Vin src 0 DC 0 AC 1 PULSE(0 {vdd} 1n 0.5n 0.5n 4.5n 10n)
Rs src ref_in 50 noisy=0

Xdut vdd 0 ref_in ref clk_ctl refbuf

* LOADS
Xpfd_ff pfd_q pfd_qn ref vload vload vload 0 sg13g2_dfrbp_1   $ PFD flip-flop clock input
Cref ref 0 5f                                                $ wire estimate, 30 um to the PFD
Cctl clk_ctl 0 20f                                           $ logic clock tree input estimate
Xtdc_clr tdc_clr clk_ctl vload 0 sg13g2_inv_1                $ TDC clear input, one kit gate

.csparam half={vdd/2} supply={vdd}

.control

* EDGES AND POWER
tran 1p 50n 0 2p
meas tran t_in_rise when v(ref_in)=half rise=3
meas tran t_in_fall when v(ref_in)=half fall=3
meas tran t_ref_rise when v(ref)=half rise=3
meas tran t_ref_fall when v(ref)=half fall=3
meas tran t_ctl_rise when v(clk_ctl)=half rise=3
meas tran t_ctl_fall when v(clk_ctl)=half fall=4
let dref = deriv(v(ref))
let dn1 = deriv(v(xdut.n1))
meas tran slew_ref find dref when v(ref)=half rise=3
meas tran slew_n1 find dn1 when v(xdut.n1)=half fall=3
meas tran q_supply integ i(vdd) from=20n to=30n

let ref_delay_ps = (t_ref_rise - t_in_rise)*1e12
let ref_fall_delay_ps = (t_ref_fall - t_in_fall)*1e12
let ctl_delay_ps = (t_ctl_rise - t_in_fall)*1e12
let skew_ps = (t_ctl_rise - t_ref_rise - 5n)*1e12
let duty_ref_pct = (t_ref_fall - t_ref_rise)/10n*100
let duty_ctl_pct = (t_ctl_fall - t_ctl_rise)/10n*100
let power_uw = -q_supply/10n*supply*1e6
let slew_v_per_ps = slew_ref*1e-12

echo "ref_delay_ps = $&ref_delay_ps"
echo "ref_fall_delay_ps = $&ref_fall_delay_ps"
echo "ctl_delay_ps = $&ctl_delay_ps"
echo "skew_ps = $&skew_ps"
echo "duty_ref_pct = $&duty_ref_pct"
echo "duty_ctl_pct = $&duty_ctl_pct"
echo "slew_v_per_ps = $&slew_v_per_ps"
echo "power_uw = $&power_uw"

* SWITCHING POINT
dc vin 0 $&supply 1m
meas dc v_trip_coarse when v(ref)=half
let lo = v_trip_coarse - 2m
let hi = v_trip_coarse + 2m
dc vin $&lo $&hi 2u
meas dc v_trip when v(ref)=half
alter vin dc = $&v_trip

* NOISE AT THE SWITCHING POINT
* Each stage is taken at its own output with only its own devices, then divided by that edge's slew.
* Integration starts at 10 kHz, the bottom of the jitter band, so flicker noise is included.
noise v(xdut.n1) vin dec 20 10k 100G 1
let stage = 0
foreach dev xmn1.nsg13_lv_nmos_ xmp1.nsg13_lv_pmos_
  foreach part flicker idid ididedge igig igd igs ibd ibs rgate rbulk rdrain rsource rjund rjuns rwell
    let term = "onoise_total_n.xdut.$dev$part"
    let stage = stage + term^2
  end
end
let jitter_in_fs = sqrt(stage)/abs(tran1.slew_n1)*1e15
echo "jitter_in_fs = $&jitter_in_fs"
set jitter_in = $&jitter_in_fs

noise v(ref) vin dec 20 10k 100G 1
let stage = 0
foreach dev xmn2.nsg13_lv_nmos_ xmp2.nsg13_lv_pmos_
  foreach part flicker idid ididedge igig igd igs ibd ibs rgate rbulk rdrain rsource rjund rjuns rwell
    let term = "onoise_total_n.xdut.$dev$part"
    let stage = stage + term^2
  end
end
let jitter_out_fs = sqrt(stage)/tran1.slew_ref*1e15
let jitter_fs = sqrt($jitter_in^2 + jitter_out_fs^2)
echo "jitter_out_fs = $&jitter_out_fs"
echo "jitter_fs = $&jitter_fs"
.endc
.end
