DCO
===

The DCO is a complementary cross-coupled LC oscillator. An NMOS pair and a PMOS pair share one
tank, and an NMOS tail mirrors the 100 uA ``itail`` input by ``tail_ratio`` (46). The tank is the
1.0 nH coil, a fixed cap_cmim of 1.34 pF differential, a coarse bank of 63 switched cap_cmim
units and a fine bank of MOS varactors. The assembly ``dco`` joins ``coil``, ``dco_core``,
``dco_coarse``, ``dco_fine`` and the fixed capacitor, and the benches include it.

Every figure below is a schematic figure. The runs are named as follows:

- typ, slow, fast: ``signoff sim signoff/pll.toml dco --corner CORNER``.
- slow-cold: the same deck by hand at ss, 1.14 V, -40 C, coil_scale 1.02, res and cap wcs.
- fast-hot: the same deck by hand at ff, 1.14 V, 125 C, coil_scale 0.98, res and cap bcs.
- spur: ``signoff sim signoff/pll.toml spur --corner typ``.

Ports and parameters
--------------------

============  ==============================================================  ================================
Block         Ports                                                           Note
============  ==============================================================  ================================
dco_core      ``vdd vss outp outn itail en``                                  ``wn=60u wp=120u tail_ratio=46``
dco_coarse    ``vdd vss outp outn c0 .. c62``                                 ``c_k`` high lowers f
dco_fine      ``vdd vss outp outn f0 .. f4 t0 .. t14``                        higher code raises f
coil          ``a b``                                                         plain R, L, C
dco           ``vdd vss outp outn itail en c0 .. c62 f0 .. f4 t0 .. t14``     assembly, ``.include`` it
============  ==============================================================  ================================

The core widths and the mirror ratio are subcircuit parameters, so the ISF sweep can override
them on a copy of the core. ``en`` low shunts ``itail`` to ground and stops the tail.

Results
-------

===================  ========  ======  ======  ======  =========  ========
Figure               Limit     typ     slow    fast    slow-cold  fast-hot
===================  ========  ======  ======  ======  =========  ========
f_low_ghz            <= 3.12   2.909   2.777   3.047   2.785      3.042
f_high_ghz           >= 3.28   3.531   3.386   3.684   3.409      3.665
overlap_min_mhz      >= 0      45.9    31.1    66.6    24.2       55.1
fine_span_pct        >= 1      1.79    1.35    2.38    1.11       2.01
lsb_khz                        126.9   104.0   157.6   95.5       135.0
power_core_mw                  4.38    3.74    4.75    2.10       5.41
CPU seconds                    1277    1150    1258    1169       1264
===================  ========  ======  ======  ======  =========  ========

Only the typ run had the machine to itself. The others ran beside a second simulation, so their
CPU seconds include some contention.

``lsb_khz`` and ``power_core_mw`` are taken at the band whose fine midpoint is nearest 3.2 GHz.
At typical that is band 30, where a hand run of the same deck gave 3.167 to 3.232 GHz. The range
covers 3.12 to 3.28 GHz with overlap at every corner and at both crossings. The reference spur in
the spur run is -64.15 dBc (the sideband 100 MHz below the carrier, -67.42 dBc above), against
-40 dBc.

Tank and coil
-------------

The PDK has no inductor model, so the coil is a pi model of plain elements: 1.0 nH x coil_scale
in series with 2.01 Ohm x coil_scale, and 25 fF to ground at each end. Q is 10 at 3.2 GHz and
grows with frequency (9.1 at 2.9 GHz, 11.1 at 3.55 GHz) because the series R is fixed.

The fixed capacitor is split into two 21.1 um squares connected in antiphase, so that each tank
node sees the same plate. It sets the top of the range (3.53 GHz at typical with every unit out
and the fine code at 511). The core itself adds about 0.27 pF differential.

Core
----

- The pairs are 60 um (NMOS) and 120 um (PMOS) at minimum length. At 12 um and 30 um the stack
  of PMOS, NMOS and tail carried only 0.65 mA at 1.2 V and the oscillation died. The lv devices
  need about 0.55 V of gate drive each for useful current, so the pairs run at low overdrive and
  must be wide.
- The tail diode is 8 um and the tail 46 x 8 um, both at L = 0.26 um, so the tail is near weak
  inversion and needs little headroom. The core draws 3.5 to 3.7 mA over the bands in the typ
  run. A hand run with an ideal 100 uA source gave 0.80 V differential peak in band 63 and 1.0 V
  in band 0.
- We first used L = 0.5 um in the mirror and a 0.6 pF filter on ``itail``. The tail gate then put
  2.5 pF on ``itail``, and the swing and frequency crept for 3 ns after every start (1.2 MHz in
  band 32). At L = 0.26 um without the filter the frequency is within 0.1 MHz of its final value
  about 2 ns after the start.

Coarse bank
-----------

Each unit is a cap_cmim of 4.85 um square on each tank node, joined through a 16 um NMOS switch.
When the unit is in, the switch and a 0.5 um pull-down ground both plates. When it is out, two
weak PMOS (0.15 um / 2 um) lift both plates to vdd, which reverse-biases the switch junctions and
keeps the switch off through the negative half of the swing. The PMOS must stay weak, because
their resistance reaches the tank through the coupling capacitor.

An AC run of one unit at 3.5 GHz gives 13.6 fF differential step at typical, with Q of 66 in and
46 out. At ss, 1.14 V and 125 C the in-state Q is 42. The first switch (14 um) gave Q of 37 there,
under the 40 that we hold the switch to, so it was widened. The coarse step is 8.7 MHz near
3.2 GHz at typical (a hand run of bands 29 and 30), and falls from 11.9 MHz at the top of the
range to 6.8 MHz at the bottom in the slow run.

Fine bank
---------

Every varactor is one finger of sg13_lv_nmos (0.15 um / 0.18 um, rfmode=1), with its gate on a
tank node and source and drain on the control line. Bits are built by repeating that finger with
``m``: f0 is one finger on ``outp`` alone, f1 one finger on each node, and so on up to 16 on each
node for a thermometer unit of 32 LSB. A control line at vdd depletes the channel and lowers the
capacitance, so a higher code raises the frequency.

- The first bank used 0.2 um fingers at L = 0.26 um with ``ng`` set to the bit weight. Its span
  was 7% (about 450 kHz a step). In rfmode the kit model widens the charge area by 0.48 um, so
  the capacitance step hardly depends on drawn width. Length is the knob that works.
- With ``ng`` set to the weight, fingers of devices with one or two fingers were worth 1.7 times
  those of wider devices (the rf model changes its length offset below three fingers). That made
  code 3 larger than code 4. One finger repeated with ``m`` gives every bit the same finger.
- At L = 0.155 um the span was 1.84% at 3.48 GHz, about 1.6% when scaled to 3.2 GHz. At 0.18 um
  the LSB is 126.9 kHz in band 30 of the typ run, just over the 125 kHz budget, and the span is
  1.79% at the lowest band and about 2.0% near 3.2 GHz. We left it there because a shorter finger costs span at the slow-cold
  crossing, which is already the thinnest case (1.11%).
- With 2 fF on the control lines, the fast buffer edge on the one-finger f0 node stalled the
  transient step ("timestep too small") in two bands of one typ run, at different places each
  time. The control lines now carry 10 fF, a fair estimate for 80 um from the code buffers.

Benches
-------

The dco bench runs one transient for each coarse code from 0 to 63. Each starts from ``.ic`` with
0.09 V across the coil. The coil DC resistance turns this into about 45 mA, close to the peak coil
current of the steady cycle, so the run starts near its final swing. Our first start put 0.85 V
across the coil, which is 425 mA, and the swing then took many nanoseconds to decay.

In each run the fine code is 0 until 3.4 ns and 511 after it. The frequency is averaged over four
cycles from 1.6 ns and again from 5.3 ns, at 50 steps a cycle of the faster case. The codes reach
the DCO through sg13g2_buf_1 cells, the bias block supplies ``itail``, and the DCO drives a
``cml_div2`` and the ``clk_out`` ``cml2cmos`` into 200 fF. The unused bias output ``ibuf_div``
ends in a copy of the diode that terminates it in the divider path. With the next stages removed,
and so ``icml`` and ``ibuf_out`` left open, the core current fell from 3.5 mA to 2.4 mA, because
the outputs of the bias block share one gate line.

Note these limits of the measurement:

- At 50 steps a cycle, trapezoidal integration reads the frequency 0.11% low (3.4 MHz at
  3.09 GHz, against a run at 2 ps steps). Every band reads low by about the same share.
- From long runs of band 32, the first window is within 0.1 MHz of its settled value and the
  second within about 0.3 MHz, because the swing moves by 3% when the fine code steps and takes
  about 1.3 ns to settle. Resolution (cycle to cycle) is better than 0.05 MHz.
- One band costs about 20 CPU seconds (1345 time points), and the typ run took 1277 CPU seconds.
  That is twice the 10 minutes we aimed for and close to the 30-minute run limit of signoff.
  Profiling one band showed the 63 coarse code buffers at 37% of the time and the two next stages
  at 14%. In an earlier bench without the next stages, the 39 NQS varactors (rfmode=1) took about
  a third. A run of the earlier bench with six cycles a window timed out at 30 minutes while a
  second simulation ran beside it.

The spur bench holds band 30 and toggles the fine code between 255 and 256 every 10 ns, which
moves f0 to f4 one way and t7 the other. It runs 85 ns at 1.56 ps steps (200 a cycle at
3.2 GHz). ``spur_fft.py`` drops the first 5 ns, resamples the differential output at 40 GHz over
four 20 ns update periods, applies a Blackman-Harris window, and compares the power within three
bins of the carrier and of each sideband at 100 MHz. The run took 687 CPU seconds beside the fast
dco run. The band is the typical one at every corner, so the carrier moves with the corner.

Open items
----------

- At the slow-cold crossing the core draws only 1.1 to 2.0 mA, because the PMOS, NMOS and tail
  no longer fit in 1.14 V at -40 C with ss thresholds. The range still covers 3.12 to 3.28 GHz
  and the smallest fine span is 1.11%, but the swing is low there and the phase-noise estimate
  should be checked at this crossing. Wider pairs should restore the current at the cost of tank
  capacitance. This was not tried.
- The fine LSB exceeds the 125 kHz budget at fast (157.6 kHz), at fast-hot (135.0 kHz) and by
  1.5% at typical. The core takes 5.41 mW at fast-hot, over the 5 mW budget that holds at typical.
- With a fine span of about six coarse steps, a single coarse unit tied to the wrong thermometer
  line moves one step by one unit and cannot open a gap in the overlap row (45.9 MHz at typical).
