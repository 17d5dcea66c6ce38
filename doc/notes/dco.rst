DCO
===

The DCO is a complementary cross-coupled LC oscillator. An NMOS pair and a PMOS pair share one
tank, and an NMOS tail mirrors the 100 uA ``itail`` input of the bias block. The tail has a fixed
part and four switched binary units, whose code (``a0`` to ``a3``) the sequencer sets at start-up
from a swing detector, so that the swing and the current are set by the design and not by the
supply headroom. The tank is the 1.0 nH coil, a fixed cap_cmim of about 1.3 pF differential, a
coarse bank of 63 switched cap_cmim units and a fine bank of MOS varactors. The assembly ``dco``
joins ``coil``, ``dco_core``, ``dco_coarse``, ``dco_fine`` and the fixed capacitor. The swing
detector ``swing_det`` sits beside it on the tank nodes in the analog top.

Every figure in this note comes from the schematic (no layout exists) and names its run folder.
The runs were made with ``signoff sim signoff/pll.toml BENCH --corner CORNER -j 1``, one ngspice
thread each. The crossings add ``--at temp=-40`` (slow-cold) or ``--at temp=125 --at vdd=1.14``
(fast-hot).

Ports and parameters
--------------------

============  ====================================================================  ==========================
Block         Ports                                                                 Note
============  ====================================================================  ==========================
dco_core      ``vdd vss outp outn itail en a0 a1 a2 a3``                            ``wn=100u wp=100u``
dco_coarse    ``vdd vss outp outn c0 .. c62``                                       ``c_k`` high lowers f
dco_fine      ``vdd vss outp outn f0 .. f4 t0 .. t14``                              higher code raises f
coil          ``a b``                                                               plain R, L, C
dco           ``vdd vss outp outn itail en a0 .. a3 c0 .. c62 f0 .. f4 t0 .. t14``  assembly, ``.include`` it
swing_det     ``vdd vss outp outn en swing_high``                                   high above the threshold
============  ====================================================================  ==========================

``en`` low shunts ``itail`` to ground and stops the tail. ``a0`` is the LSB of the tail code.

Core and tail
-------------

- Both pairs are 100 um at minimum length in 10 um fingers, so WP/WN is 1.0, the ratio that the
  ISF sweep chose (see the ISF note). The pairs are wide because the lv devices need about
  0.55 V of gate drive each, and at ss, 1.14 V and -40 C the stack of PMOS, NMOS and tail must
  still carry about 3 mA.
- The mirror diode is 8 um / 0.26 um. The fixed tail is 128 um (16 x ``itail``, 1.6 mA), below
  the current at which the swing reaches the detector threshold at every corner, so the search
  always has room to add current.
- One switched unit is 24 um (3 x ``itail``, 0.3 mA), and ``a0`` to ``a3`` select 1, 2, 4 and 8
  units. Code 15 gives 61 x ``itail`` (6.1 mA) nominally. Every unit keeps its gate on the mirror
  gate, and a switch as wide as the unit in its drain selects it.
- All tail devices are 4 um fingers at L = 0.26 um, so the tail is near weak inversion and needs
  little headroom.

Amplitude calibration
---------------------

The sequencer first runs its band search at tail code 15, then searches the tail code at the band
that it chose with the fine code at 256. The search is a successive approximation from the MSB.
Each trial sets one more bit, waits, and keeps the bit while ``swing_high`` stays low. The result
is the last code below the threshold plus one unit, at most 15. The benches do the same
(``benches/amplitude.py``): two probe runs at 16 and 48 units and tail code 15 give the band
nearest 3.2 GHz, with 1/f² taken as linear in the number of units, and four trials of 32 cycles
(about 10 ns) give the code.

The detector compares the swing of each tank node with a share of the headroom above the tank
common mode. A rectifier pair on AC-coupled gates and a replica pair share one tail. The replica
gate is at 0.68 vdd and the rectifier bias at 0.68 of the common mode, so ``swing_high`` rises
once the swing per side passes about 0.72 of (vdd less the common mode). The top of the swing then
stays below the point where the PMOS pair starts to clip, at every corner. The replica runs at six
times the current density of the rectifier, which cancels the n Vt term of the peak detection.
Three inverters give a logic level, and ``en`` low holds the output low.

Coarse bank
-----------

Each unit is a cap_cmim of 4.85 um square on each tank node, joined through a 16 um NMOS switch.
When the unit is in, the switch and a 0.5 um pull-down ground both plates. When it is out, two
weak PMOS (0.15 um / 2 um) lift both plates to vdd, which reverse-biases the switch junctions and
keeps the switch off through the negative half of the swing. An AC run of one unit at 3.5 GHz
gave a 13.6 fF differential step at typical, with Q of 66 in and 46 out, and an in-state Q of 42
at ss, 1.14 V and 125 C (these AC runs are from the first loop).

Fine bank
---------

Every varactor finger is sg13_lv_nmos at 1 um / 0.16 um with rfmode=1, its gate on a tank node
and source and drain on the control line. One finger on one node is two LSBs. The LSB is the
difference of a 1.7 um finger and a 1.0 um finger switched in opposite senses. The binary bits
repeat the 1 um finger, and a thermometer unit is eight fingers on each node (32 LSB). A control
line at vdd depletes the channel and lowers the capacitance, so a higher code raises the
frequency.

Tank and coil
-------------

The PDK has no inductor model, so the coil is a pi model of plain elements: 1.0 nH x coil_scale in
series with 2.01 Ohm x coil_scale, and 25 fF to ground at each end. Q is 10 at 3.2 GHz and grows
with frequency because the series R is fixed. The fixed capacitor is split into two 20.6 um
squares connected in antiphase, so that each tank node sees the same plate.

Results
-------

Runs: schematic, ``signoff sim signoff/pll.toml dco --corner CORNER -j 1``, run folders
``dco_typ2``, ``dco_slow`` and ``dco_fast``, and the crossings ``dco_slow_cold`` (ss, 1.14 V,
-40 C) and ``dco_fast_hot`` (ff, 1.14 V, 125 C). ``lsb_khz``, the core power and the current are
taken at the band whose fine midpoint is nearest 3.2 GHz (``band_mid``). The swing is the peak
swing of one node at fine code 0.

====================  ========  ========  ========  ========  ==========  ==========
Figure                row       typ       slow      fast      slow-cold   fast-hot
====================  ========  ========  ========  ========  ==========  ==========
f_low_ghz             <= 3.12   2.920     2.790     3.056     2.797       3.057
f_high_ghz            >= 3.28   3.544     3.397     3.696     3.403       3.688
overlap_min_mhz       >= 0      45.7      28.2      68.1      20.7        62.1
fine_span_pct         >= 1      1.78      1.25      2.42      0.98        2.22
tail_code             1 to 14   6         10        4         11          3
swing_min_v           >= 0.30   0.352     0.317     0.381     0.327       0.325
swing_mid_v                     0.399     0.400     0.397     0.424       0.340
search_band                     28        15        44        16          44
band_mid                        30        16        48        16          48
lsb_khz                         129.1     99.6      160.7     86.1        149.1
power_core_mw                   3.53      3.43      3.68      3.40        3.00
core current (mA)               2.94      3.01      2.92      2.99        2.63
CPU seconds                     1007      624       799       813         669
====================  ========  ========  ========  ========  ==========  ==========

Every row holds at the three corners. At the slow-cold crossing the fine span misses by 2% in
the two lowest bands (0.98% in band 63 and 0.99% in band 62, 1.005% in band 61), which hold the
most tank capacitance. We take the cause to be the varactor threshold, which is highest at ss
and -40 C, so the channel forms over a smaller part of the swing. We did not check that apart.
Hand runs of bands 61 to 63 from the same
deck (run folder ``fine_l``) gave 0.98%, 1.09% and 1.21% in band 63 for fingers of 0.16, 0.17 and
0.18 um, so a finger of 0.17 um would restore the row with 9% margin at the cost of an LSB about
11% larger. We have not applied it, since every DCO bench would have to be rerun at every corner.

The first dco run at typical (run folder ``dco_typ``, the fixture before its fix below, the
search at band 32) gave 2.924 to 3.551 GHz, 45.8 MHz, 1.78%, tail code 6 and 0.353 V, within
8 MHz and 1 mV of the run above, in 626 CPU seconds. The typical run above shared the machine
with other simulations, which is why its CPU time is higher.

Reference spur (``spur`` bench, run folders ``spur_typ``, ``spur_slow`` and ``spur_fast``):

==================  ========  ========  ========  ========
Figure              row       typ       slow      fast
==================  ========  ========  ========  ========
ref_spur_dbc        <= -40    -63.96    -63.60    -62.99
carrier (GHz)                 3.225     3.213     3.238
band, tail code               28, 6     15, 10    44, 4
CPU seconds                   667       760       763
==================  ========  ========  ========  ========

The stretch row (-45 dBc) is met as well. The swing detector (``swing_det`` bench, run folders
``swing_typ``, ``swing_slow`` and ``swing_fast``) gives the threshold as a share of the headroom
above the common mode:

==================  =============  ========  ========  ========
Figure              row            typ       slow      fast
==================  =============  ========  ========  ========
headroom_share      0.68 to 0.82   0.744     0.713     0.769
threshold_v                        0.402     0.366     0.436
disabled_low        1              1         1         1
supply_ua                          20.5      17.8      24.9
==================  =============  ========  ========  ========

The tail code of each bench comes from its own search, and every search picked the same code as
the dco run at the same corner. The searches at the crossings picked 11 (slow-cold) and 3
(fast-hot), inside the 1 to 14 of the row.

Benches
-------

Every DCO bench uses one fixture (``amplitude.fixture``). The DCO alone is on ``vdd``, so its
supply current is the core current. The bias block supplies ``itail``, the codes and the enable
come through kit buffers, and the tank drives its next stages as in the analog top: 15 fF of wire
on each node, the ``cml_div2`` halver with its own ``cml2cmos`` and 4 fF of wire, the ``clk_out``
``cml2cmos`` into 200 fF, and the swing detector. The first TSPC halver is an 18 fF capacitor.

- ``dco``: the band probes and the tail search, then one transient through the 64 bands in a
  control loop. Each band gives the frequency at fine code 0 and 511 (three cycles each), the
  core power and the swing. The time step is 1/50 of the previous band's period.
- ``isf``: see the ISF note. It works at the band of the probes with fine code 256.
- ``spur``: the band of the probes, the fine code toggled between 255 and 256 every 10 ns, which
  moves ``f0`` to ``f4`` one way and ``t7`` the other. It runs 85 ns at 1.56 ps steps (200 a cycle
  at 3.2 GHz). ``spur_fft.py`` drops the first 5 ns, resamples over four 20 ns update periods,
  applies a Blackman-Harris window, and compares the power within three bins of the carrier and
  of each sideband at 100 MHz.
- ``swing_det``: the detector alone against a 3.2 GHz sine from 50 Ohm, whose swing ramps from
  0.25 V to 0.55 V a side and back. The mean of the rising and falling thresholds cancels the
  delay.

The CPU time on one thread was 624 to 1007 seconds for ``dco`` (125 to 181 of them in the probes
and the search), 466 to 545 for ``isf`` and 667 to 763 for ``spur`` (500 to 572 in its update
run), over the runs in the tables. The higher figures come from runs that shared the machine with
other simulations. The update run of ``spur`` was not shortened, because its four update periods
put each sideband eight bins from the carrier, which the Blackman-Harris window needs.

Note these limits of the measurement:

- At 50 steps a cycle, trapezoidal integration reads the frequency about 0.1% low, and every band
  reads low by about the same share.
- Each window starts about 1 ns after the start or the fine step, so it reads up to 0.6 MHz low
  while the swing settles. Every row has tens of MHz of margin.

Failures and fixes
------------------

- First loop, slow-cold and fast-hot crossings (design review DR-16). At ss, 1.14 V and -40 C the
  old bias gave 65 uA, the tail (46 x ``itail`` under pairs of 60 um and 120 um) sat in triode
  for the whole cycle, and the core carried 1.66 mA with 0.497 V differential peak. The
  ``cml2cmos`` then latched and ``clk_out`` had no edges. At ff, 1.26 V and 125 C the core drew
  5.53 mA (6.96 mW) and was limited by the supply. The current was set by the headroom and not by
  the tail at every corner but typical. Fix: pairs of 100 um each (WP/WN = 1.0), a fixed tail of
  16 units below the threshold with four switched binary units of 3 x ``itail`` set by the
  amplitude search from the swing detector, and a bias that holds 93 to 110 uA over corners.
- The first switched tail had its switches in the gate path. At ss and -40 C a unit's gate
  settled in 5 ns, which moved the swing through each 10 ns trial of the search. The switches now
  sit in the drains, with the gates always on the mirror gate.
- The fine bank of the first loop used 0.15 um fingers. In rfmode the kit model widens the charge
  area by about 0.48 um, so the span rested on that narrow-width term and not on the drawn width.
  The fingers are now 1 um wide, and the LSB is a difference of two fingers.
- Earlier still, fingers set by ``ng`` gave devices of one or two fingers 1.7 times the step of
  wider devices (the rf model changes its length offset below three fingers), so code 3 was
  larger than code 4. One finger repeated with ``m`` gives every bit the same finger.
- With 2 fF on the fine control lines, the fast buffer edge on the one-finger LSB node stalled the
  transient ("timestep too small") in two bands of one typical run. The control lines carry
  10 fF, an estimate for 80 um from the code buffers.
- The bench fixture had 10 fF in place of the ``cml2cmos`` after the CML halver and no wire on
  the tank nodes, while the analog top has the real buffer and 15 fF a node. It now has both. In
  a hand comparison at typical (tail code 8, band 28, 32 cycles, run folder ``cost``) the whole
  ``div_chain`` and the fixture as it stands gave the same swing (0.428 V) and current
  (3.245 and 3.247 mA), and the TSPC halvers cost a third more CPU time, so they stay a
  capacitor.
- At the fast corner the symmetry row of the ISF bench misses (0.210 against 0.2, see the ISF
  note). A PMOS of 80 um brought it to 0.191 at fast, but at the slow-cold crossing the tail
  search then ran to code 15 with the current set by the headroom, so that change was not kept.

Tail code across temperature and supply
---------------------------------------

The tail code is searched once, at start-up, and then held. The review of the amplitude
calibration (cases A-1 and A-4) asked what the swing is when the die later runs at the other end
of the temperature range or at the low supply. Hand runs of the amplitude trial deck
(``benches/amplitude.py``, band probes and search at the corner, then one trial at the other
condition with the searched code, run folder ``/work/runs/lead/a1``) gave:

.. list-table::
   :header-rows: 1

   * - searched at
     - code
     - then run at
     - swing a side (V)
     - current (mA)
   * - ss, 1.14 V, 125 °C (band 15)
     - 10
     - ss, 1.14 V, −40 °C
     - 0.416
     - 2.83
   * - ss, 1.26 V, 125 °C (band 14)
     - 7
     - ss, 1.14 V, −40 °C
     - 0.368
     - 2.42
   * - ff, 1.26 V, −40 °C (band 44)
     - 4
     - ff, 1.26 V, 125 °C
     - 0.366
     - 3.07

Every case stays above the 0.30 V that the divider and clk_out buffer are designed for, so the
code is not searched again in lock. The runs are not part of a bench yet (listed in
``signoff/pending``).

Open items
----------

- The symmetry row at the fast corner (0.210, limit 0.2). WP/WN trades it against the headroom
  at slow-cold, and a ratio between 0.8 and 1.0 or a tail that needs less headroom has not been
  run.
- The fine span at the slow-cold crossing (0.98%). Fingers of 0.17 um restore it in hand runs of
  the three lowest bands, but no bench has been rerun with them.
- The fine LSB exceeds the 125 kHz budget at typical (129 kHz) and fast (161 kHz). Longer fingers
  would raise it by about 11%.
- The dco bench takes 10 to 17 CPU minutes a corner against the 12 we aim for, and the spur bench
  11 to 13 against 9.
