dco tuning range over every coarse band, fine code 0 then 511
.include circuits/dco.sp

* SUPPLIES
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}   $ buffers, next stages and bias, kept off the DCO supply

* ENABLE AND BIAS
ven en_src 0 {vdd}
ren en_src en_in 50
xben en en_in vaux 0 sg13g2_buf_1
xbbias bias_en en_in vaux 0 sg13g2_buf_1
xbias vaux 0 bias_en itail icml ibuf_div ibuf_out bias
xdbuf ibuf_div ibuf_div 0 0 sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ bias diode of the divider-path cml2cmos, which is not instantiated

* COARSE CODE
* The control loop raises one line per band, so band n has c0 .. c(n-1) high.
vc0 cs0 0 dc 0
rc0 cs0 ci0 50
xbc0 c0 ci0 vaux 0 sg13g2_buf_1
vc1 cs1 0 dc 0
rc1 cs1 ci1 50
xbc1 c1 ci1 vaux 0 sg13g2_buf_1
vc2 cs2 0 dc 0
rc2 cs2 ci2 50
xbc2 c2 ci2 vaux 0 sg13g2_buf_1
vc3 cs3 0 dc 0
rc3 cs3 ci3 50
xbc3 c3 ci3 vaux 0 sg13g2_buf_1
vc4 cs4 0 dc 0
rc4 cs4 ci4 50
xbc4 c4 ci4 vaux 0 sg13g2_buf_1
vc5 cs5 0 dc 0
rc5 cs5 ci5 50
xbc5 c5 ci5 vaux 0 sg13g2_buf_1
vc6 cs6 0 dc 0
rc6 cs6 ci6 50
xbc6 c6 ci6 vaux 0 sg13g2_buf_1
vc7 cs7 0 dc 0
rc7 cs7 ci7 50
xbc7 c7 ci7 vaux 0 sg13g2_buf_1
vc8 cs8 0 dc 0
rc8 cs8 ci8 50
xbc8 c8 ci8 vaux 0 sg13g2_buf_1
vc9 cs9 0 dc 0
rc9 cs9 ci9 50
xbc9 c9 ci9 vaux 0 sg13g2_buf_1
vc10 cs10 0 dc 0
rc10 cs10 ci10 50
xbc10 c10 ci10 vaux 0 sg13g2_buf_1
vc11 cs11 0 dc 0
rc11 cs11 ci11 50
xbc11 c11 ci11 vaux 0 sg13g2_buf_1
vc12 cs12 0 dc 0
rc12 cs12 ci12 50
xbc12 c12 ci12 vaux 0 sg13g2_buf_1
vc13 cs13 0 dc 0
rc13 cs13 ci13 50
xbc13 c13 ci13 vaux 0 sg13g2_buf_1
vc14 cs14 0 dc 0
rc14 cs14 ci14 50
xbc14 c14 ci14 vaux 0 sg13g2_buf_1
vc15 cs15 0 dc 0
rc15 cs15 ci15 50
xbc15 c15 ci15 vaux 0 sg13g2_buf_1
vc16 cs16 0 dc 0
rc16 cs16 ci16 50
xbc16 c16 ci16 vaux 0 sg13g2_buf_1
vc17 cs17 0 dc 0
rc17 cs17 ci17 50
xbc17 c17 ci17 vaux 0 sg13g2_buf_1
vc18 cs18 0 dc 0
rc18 cs18 ci18 50
xbc18 c18 ci18 vaux 0 sg13g2_buf_1
vc19 cs19 0 dc 0
rc19 cs19 ci19 50
xbc19 c19 ci19 vaux 0 sg13g2_buf_1
vc20 cs20 0 dc 0
rc20 cs20 ci20 50
xbc20 c20 ci20 vaux 0 sg13g2_buf_1
vc21 cs21 0 dc 0
rc21 cs21 ci21 50
xbc21 c21 ci21 vaux 0 sg13g2_buf_1
vc22 cs22 0 dc 0
rc22 cs22 ci22 50
xbc22 c22 ci22 vaux 0 sg13g2_buf_1
vc23 cs23 0 dc 0
rc23 cs23 ci23 50
xbc23 c23 ci23 vaux 0 sg13g2_buf_1
vc24 cs24 0 dc 0
rc24 cs24 ci24 50
xbc24 c24 ci24 vaux 0 sg13g2_buf_1
vc25 cs25 0 dc 0
rc25 cs25 ci25 50
xbc25 c25 ci25 vaux 0 sg13g2_buf_1
vc26 cs26 0 dc 0
rc26 cs26 ci26 50
xbc26 c26 ci26 vaux 0 sg13g2_buf_1
vc27 cs27 0 dc 0
rc27 cs27 ci27 50
xbc27 c27 ci27 vaux 0 sg13g2_buf_1
vc28 cs28 0 dc 0
rc28 cs28 ci28 50
xbc28 c28 ci28 vaux 0 sg13g2_buf_1
vc29 cs29 0 dc 0
rc29 cs29 ci29 50
xbc29 c29 ci29 vaux 0 sg13g2_buf_1
vc30 cs30 0 dc 0
rc30 cs30 ci30 50
xbc30 c30 ci30 vaux 0 sg13g2_buf_1
vc31 cs31 0 dc 0
rc31 cs31 ci31 50
xbc31 c31 ci31 vaux 0 sg13g2_buf_1
vc32 cs32 0 dc 0
rc32 cs32 ci32 50
xbc32 c32 ci32 vaux 0 sg13g2_buf_1
vc33 cs33 0 dc 0
rc33 cs33 ci33 50
xbc33 c33 ci33 vaux 0 sg13g2_buf_1
vc34 cs34 0 dc 0
rc34 cs34 ci34 50
xbc34 c34 ci34 vaux 0 sg13g2_buf_1
vc35 cs35 0 dc 0
rc35 cs35 ci35 50
xbc35 c35 ci35 vaux 0 sg13g2_buf_1
vc36 cs36 0 dc 0
rc36 cs36 ci36 50
xbc36 c36 ci36 vaux 0 sg13g2_buf_1
vc37 cs37 0 dc 0
rc37 cs37 ci37 50
xbc37 c37 ci37 vaux 0 sg13g2_buf_1
vc38 cs38 0 dc 0
rc38 cs38 ci38 50
xbc38 c38 ci38 vaux 0 sg13g2_buf_1
vc39 cs39 0 dc 0
rc39 cs39 ci39 50
xbc39 c39 ci39 vaux 0 sg13g2_buf_1
vc40 cs40 0 dc 0
rc40 cs40 ci40 50
xbc40 c40 ci40 vaux 0 sg13g2_buf_1
vc41 cs41 0 dc 0
rc41 cs41 ci41 50
xbc41 c41 ci41 vaux 0 sg13g2_buf_1
vc42 cs42 0 dc 0
rc42 cs42 ci42 50
xbc42 c42 ci42 vaux 0 sg13g2_buf_1
vc43 cs43 0 dc 0
rc43 cs43 ci43 50
xbc43 c43 ci43 vaux 0 sg13g2_buf_1
vc44 cs44 0 dc 0
rc44 cs44 ci44 50
xbc44 c44 ci44 vaux 0 sg13g2_buf_1
vc45 cs45 0 dc 0
rc45 cs45 ci45 50
xbc45 c45 ci45 vaux 0 sg13g2_buf_1
vc46 cs46 0 dc 0
rc46 cs46 ci46 50
xbc46 c46 ci46 vaux 0 sg13g2_buf_1
vc47 cs47 0 dc 0
rc47 cs47 ci47 50
xbc47 c47 ci47 vaux 0 sg13g2_buf_1
vc48 cs48 0 dc 0
rc48 cs48 ci48 50
xbc48 c48 ci48 vaux 0 sg13g2_buf_1
vc49 cs49 0 dc 0
rc49 cs49 ci49 50
xbc49 c49 ci49 vaux 0 sg13g2_buf_1
vc50 cs50 0 dc 0
rc50 cs50 ci50 50
xbc50 c50 ci50 vaux 0 sg13g2_buf_1
vc51 cs51 0 dc 0
rc51 cs51 ci51 50
xbc51 c51 ci51 vaux 0 sg13g2_buf_1
vc52 cs52 0 dc 0
rc52 cs52 ci52 50
xbc52 c52 ci52 vaux 0 sg13g2_buf_1
vc53 cs53 0 dc 0
rc53 cs53 ci53 50
xbc53 c53 ci53 vaux 0 sg13g2_buf_1
vc54 cs54 0 dc 0
rc54 cs54 ci54 50
xbc54 c54 ci54 vaux 0 sg13g2_buf_1
vc55 cs55 0 dc 0
rc55 cs55 ci55 50
xbc55 c55 ci55 vaux 0 sg13g2_buf_1
vc56 cs56 0 dc 0
rc56 cs56 ci56 50
xbc56 c56 ci56 vaux 0 sg13g2_buf_1
vc57 cs57 0 dc 0
rc57 cs57 ci57 50
xbc57 c57 ci57 vaux 0 sg13g2_buf_1
vc58 cs58 0 dc 0
rc58 cs58 ci58 50
xbc58 c58 ci58 vaux 0 sg13g2_buf_1
vc59 cs59 0 dc 0
rc59 cs59 ci59 50
xbc59 c59 ci59 vaux 0 sg13g2_buf_1
vc60 cs60 0 dc 0
rc60 cs60 ci60 50
xbc60 c60 ci60 vaux 0 sg13g2_buf_1
vc61 cs61 0 dc 0
rc61 cs61 ci61 50
xbc61 c61 ci61 vaux 0 sg13g2_buf_1
vc62 cs62 0 dc 0
rc62 cs62 ci62 50
xbc62 c62 ci62 vaux 0 sg13g2_buf_1

* FINE CODE
* Every bit rises at t_switch, so the code steps from 0 to 511 within each run.
.param t_switch=3.4n t_edge=50p
vf0 f0s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rf0 f0s f0i 50
xbf0 f0 f0i vaux 0 sg13g2_buf_1
vf1 f1s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rf1 f1s f1i 50
xbf1 f1 f1i vaux 0 sg13g2_buf_1
vf2 f2s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rf2 f2s f2i 50
xbf2 f2 f2i vaux 0 sg13g2_buf_1
vf3 f3s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rf3 f3s f3i 50
xbf3 f3 f3i vaux 0 sg13g2_buf_1
vf4 f4s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rf4 f4s f4i 50
xbf4 f4 f4i vaux 0 sg13g2_buf_1
vt0 t0s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt0 t0s t0i 50
xbt0 t0 t0i vaux 0 sg13g2_buf_1
vt1 t1s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt1 t1s t1i 50
xbt1 t1 t1i vaux 0 sg13g2_buf_1
vt2 t2s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt2 t2s t2i 50
xbt2 t2 t2i vaux 0 sg13g2_buf_1
vt3 t3s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt3 t3s t3i 50
xbt3 t3 t3i vaux 0 sg13g2_buf_1
vt4 t4s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt4 t4s t4i 50
xbt4 t4 t4i vaux 0 sg13g2_buf_1
vt5 t5s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt5 t5s t5i 50
xbt5 t5 t5i vaux 0 sg13g2_buf_1
vt6 t6s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt6 t6s t6i 50
xbt6 t6 t6i vaux 0 sg13g2_buf_1
vt7 t7s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt7 t7s t7i 50
xbt7 t7 t7i vaux 0 sg13g2_buf_1
vt8 t8s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt8 t8s t8i 50
xbt8 t8 t8i vaux 0 sg13g2_buf_1
vt9 t9s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt9 t9s t9i 50
xbt9 t9 t9i vaux 0 sg13g2_buf_1
vt10 t10s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt10 t10s t10i 50
xbt10 t10 t10i vaux 0 sg13g2_buf_1
vt11 t11s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt11 t11s t11i 50
xbt11 t11 t11i vaux 0 sg13g2_buf_1
vt12 t12s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt12 t12s t12i 50
xbt12 t12 t12i vaux 0 sg13g2_buf_1
vt13 t13s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt13 t13s t13i 50
xbt13 t13 t13i vaux 0 sg13g2_buf_1
vt14 t14s 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
rt14 t14s t14i 50
xbt14 t14 t14i vaux 0 sg13g2_buf_1

* NEXT STAGES
xdiv vaux 0 outp outn divp divn icml cml_div2
cdivp divp 0 10f   $ input of the cml2cmos after the divider, estimate
cdivn divn 0 10f   $ input of the cml2cmos after the divider, estimate
xclk vaux 0 outp outn clk_out ibuf_out cml2cmos
cclk clk_out 0 200f   $ clk_out load

* DCO
xdco vdd 0 outp outn itail en
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20
+ c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41
+ c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62
+ f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ dco

* A start with 0.09 V across the coil puts about 45 mA in it, near the peak coil current of the
* steady cycle, so the run starts close to its final amplitude and settles in a few cycles.
.ic v(outp)=0.7235 v(outn)=0.6365
.option method=trap klu

.control
* PERSISTENT RESULTS
set code = 0
set failures = 0
set f_est = 3.7e9
set f_low = 100
set f_high = 0
set overlap_min = 1e6
set span_min = 100
set mid_err = 100
set lsb = 0
set power = 0
set prev_lo = 0
set prev_hi = 0
set vsup = 0

* BANDS
repeat 64
  if $code > 0
    let line = $code - 1
    set line = "$&line"
    alter vc$line dc = $vsup
  end

  let tmax = 1/(50*$f_est)
  set tmax = "$&tmax"
  tran $tmax 7.1n 0 $tmax
  let vs = v(vdd)[0]
  set vsup = "$&vs"
  let vd = v(outp) - v(outn)

* FREQUENCY, FINE CODE 0 THEN 511
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when vd=0 rise=1 td=1.6n
  meas tran tb when vd=0 rise=5 td=1.6n
  meas tran tc when vd=0 rise=1 td=5.3n
  meas tran td when vd=0 rise=5 td=5.3n
  if ta < 0 or tb < 0 or tc < 0 or td < 0 or tb > 3.4n
    let nf = $failures + 1
    set failures = "$&nf"
  end
  let flo = 4/(tb - ta)/1e9
  let fhi = 4/(td - tc)/1e9
  meas tran idd avg i(vdd) from=1.6n to=3.4n
  let pcore = -idd*$vsup*1e3
  echo "band $code fine0 $&flo fine511 $&fhi GHz, core $&pcore mW"

* RUNNING FIGURES
  if flo < $f_low
    set f_low = "$&flo"
  end
  if fhi > $f_high
    set f_high = "$&fhi"
  end
  let span = 200*(fhi - flo)/(fhi + flo)
  if span < $span_min
    set span_min = "$&span"
  end
  let err = abs((fhi + flo)/2 - 3.2)
  if err < $mid_err
    set mid_err = "$&err"
    let lsb = (fhi - flo)*1e6/511
    set lsb = "$&lsb"
    set power = "$&pcore"
  end
  if $code > 0
    let top = fhi
    if $prev_hi < fhi
      let top = $prev_hi
    end
    let bottom = flo
    if $prev_lo > flo
      let bottom = $prev_lo
    end
    let overlap = (top - bottom)*1e3
    if overlap < $overlap_min
      set overlap_min = "$&overlap"
    end
  end
  set prev_lo = "$&flo"
  set prev_hi = "$&fhi"
  let f_est = fhi*1e9
  set f_est = "$&f_est"

  let next = $code + 1
  set code = "$&next"
end

* FIGURES
if $failures > 0
  echo "dco: $failures bands without a full measurement, no figures"
else
  echo "f_low_ghz = $f_low"
  echo "f_high_ghz = $f_high"
  echo "overlap_min_mhz = $overlap_min"
  echo "fine_span_pct = $span_min"
  echo "lsb_khz = $lsb"
  echo "power_core_mw = $power"
end
.endc
.end
