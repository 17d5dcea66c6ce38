swing detector threshold against a 3.2 GHz sine of known amplitude
.include circuits/swing_det.sp

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 {vdd} 400n {vdd} 400.05n 0)
ren en_src en_in 50
xben en en_in vdd 0 sg13g2_buf_1

* TANK STIMULUS
* The swing per side rises from 0.25 V to 0.55 V over 200 ns and falls back, then stays at 0.55 V
* while the detector is disabled. The common mode sits at 0.55 vdd, so the threshold is printed
* also as its share of the 0.45 vdd above it. The tank drives the detector through about 50 ohm.
.param vcm={0.55*vdd} fosc=3.2e9 ramp=200n
bp sp 0 v = vcm + (0.25 + 0.30*(time < ramp ? time/ramp : (time < 2*ramp ? (2*ramp - time)/ramp : 1)))*sin(2*pi*fosc*time)
bn sn 0 v = vcm - (0.25 + 0.30*(time < ramp ? time/ramp : (time < 2*ramp ? (2*ramp - time)/ramp : 1)))*sin(2*pi*fosc*time)
rp sp outp 50
rn sn outn 50

* DETECTOR AND ITS LOAD
xdet vdd 0 outp outn en swing_high swing_det
xsync sync swing_high vdd 0 sg13g2_buf_1   $ stands for the synchroniser input

.option method=trap
.save v(swing_high) v(vdd) i(vdd)

.control
tran 15p 430n 0 15p

* THRESHOLD
* Rising and falling ramps cross at the same swing less the detector's delay, so their mean
* cancels the delay.
let half = v(vdd)[0]/2
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(swing_high)=half rise=1 td=20n
meas tran t_fall when v(swing_high)=half fall=1 td=200n
if t_rise lt 0 or t_fall lt 0 or t_rise gt 200n or t_fall gt 400n
  echo "swing_det: no threshold crossing in a ramp"
else
  let rising = 0.25 + 0.30*t_rise/200n
  let falling = 0.25 + 0.30*(400n - t_fall)/200n
  let threshold = (rising + falling)/2
  let lag = (rising - falling)*1e3
  let share = threshold/(0.45*v(vdd)[0])
  echo "threshold_v = $&threshold"
  echo "headroom_share = $&share"
  echo "ramp_lag_mv = $&lag"
end

* DISABLED AND SUPPLY
meas tran high_off max v(swing_high) from=410n to=430n
let disabled_low = high_off lt 0.1*v(vdd)[0]
echo "disabled_low = $&disabled_low"
meas tran supply avg i(vdd) from=20n to=60n
let supply_ua = -supply*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
