DCO impulse sensitivity function
================================

The DCO is sized by its impulse sensitivity function (ISF), after "Phase Noise in CMOS
Differential LC Oscillators" by A. Hajimiri and T. H. Lee. The ``isf`` bench
(``model/isf_bench.py``, with the functions in ``model/isf.py``) kicks one tank node of the
schematic DCO with small charges, reads Γ(x) from the lasting phase steps, takes the noise
of the tank at 32 points of the cycle from ngspice ``.noise``, and predicts the phase noise at
1 MHz and the 1/f³ corner. ngspice has no periodic noise analysis and its devices are silent
in a transient, so every figure here is a schematic estimate from simulated sensitivities and
device noise.

Operating point
---------------

==================  ==============================================================================
Item                Setting
==================  ==============================================================================
band                the band that the sequencer's band search picks, nearest 3.2 GHz at tail
                    code 15 and fine code 256, from two probe runs at 16 and 48 units (1/f² is
                    taken as linear in the number of units)
tail code           the amplitude search at that band, as the sequencer runs it
fine code           256 (thermometer lines ``t0`` to ``t7`` high, binary lines low)
codes and enable    kit buffers (``sg13g2_buf_1``), one for every line that is high and one for
                    every line that is low, since no code moves during the run
bias                the ``bias`` block on its own supply, feeding the DCO, the CML halver and both
                    ``cml2cmos``
load                15 fF of wire on each tank node, the ``cml_div2`` halver with its own
                    ``cml2cmos``, the ``clk_out`` ``cml2cmos`` into 200 fF, and the swing detector
supply              the DCO alone on ``vdd``, so the supply current is the core current
==================  ==============================================================================

Method
------

A settled run of 32 cycles gives the frequency f0, the peak swing of ``outp`` and the core
power. A second run repeats it and then kicks ``outp`` 32 times, 12 cycles apart, each kick a
32nd of a cycle later in phase than the one before. A kick is a current pulse of 4 ps (1 ps
edges) that carries 1% of qmax, and neighbouring kicks have opposite signs. An error of the
step that keeps its sign when the charge changes sign (second order in the kick, or from the
time steps around it) then alternates in Γ and drops out of Γdc. The amplitude error halves
every cycle after a kick, so 6 cycles of settling leave about 2% of it.

* The phase x is zero at the rising zero crossing of ``outp - outn``.
* Around each kick, a line with one common slope and a step at the kick is fitted to the
  crossing times of the 6 cycles before the kick and the 6 cycles after it, once 6 cycles have
  passed. The step is the phase shift Δφ, and a later crossing is a negative shift. The common
  slope removes the slow drift of the period that is left after start-up.
* Γ(x) = Δφ · qmax / Δq, moved onto 32 evenly spaced phases by periodic interpolation.
* qmax = C_se · V_peak. C_se is the capacitance of one node to the virtual ground, twice the
  differential tank capacitance that resonates with the coil (C_se = 2 / (ω0² L)). V_peak is
  half the peak-to-peak swing of ``outp``.

A positive charge on ``outp`` as it rises must advance the phase, so the bench fails if Γ(0)
is not positive. This catches a reversed kick or phase sign, which would leave Γrms and the
phase noise unchanged.

Because the kicks land on one node, Γ here is the ISF of ``outp`` alone. The ISF of ``outn`` is
the same with the opposite sign, so the phase follows the difference of the noise currents
into the two nodes. We therefore take in² as the density of ``i(outp) - i(outn)``, the
short-circuit currents into the two nodes. A source on one node enters in² once, the two
nodes together twice as much as one, and a floating source such as the coil loss four times.
For a sinusoid this convention gives Γrms near 1/(2√2) instead of the 1/√2 of a single-ended
tank, and the same L(Δω).

For the noise, both tank nodes are held by voltage sources at the voltages of each of the 32
phases, averaged over the last 8 cycles of the settled run, and ``.noise`` reads the current
through the two sources from 1 kHz to 10 GHz. The tail node, the bias and the banks find their
own operating point at each phase.

* White noise: L(Δω) = mean(Γ(x)² · in²(x)) / (2 · qmax² · Δω²), with in²(x) taken at f0. The
  cycle mean replaces Γrms² · in² for cyclostationary sources, so the same sum is Γeff,rms² ·
  in²_max with Γeff(x) = Γ(x) · sqrt(in²(x) / in²_max).
* The coil is simulated alone between the same held nodes and its density is subtracted from
  the cycle mean, which leaves the device noise. Held nodes short the coil at low frequency,
  so its thermal noise would otherwise hide the device flicker.
* 1/f corner: f_1/f = K / in²_white, with K = (in²(f) - in²_white) · f over 1 to 10 kHz and
  in²_white the cycle mean of in² at f0, which sets the 1/f² part of the spectrum.
* 1/f³ corner: f_1/f³ = f_1/f · (Γeff,dc / Γeff,rms)².

The row figure ``pn_1mhz_dbc`` is the total at 1 MHz, the white term with the 1/f³ part added,
L · (1 + f_1/f³ / 1 MHz). ``pn_1mhz_white_dbc`` is the white term alone.

Results
-------

Runs: schematic, ``signoff sim signoff/pll.toml isf --corner CORNER -j 1`` at commit 1f73b12,
the present core (NMOS 150 um, PMOS 135 um, WP/WN = 0.9, tail of twice the first width).

=======================  ========  ========  ========  ================
Figure                   typ       slow      fast      row
=======================  ========  ========  ========  ================
``pn_1mhz_dbc``          -114.45   -114.39   -114.93   at most -110
``pn_1mhz_white_dbc``    -121.2    -120.48   -121.58
``gamma_dc_ratio``       0.209     0.188     0.220     at most 0.2
``gamma_rms``            0.371     0.369     0.371
``corner_1f3_khz``       3735      3072      3623
``qmax_fc``              1648      1710      1517
``swing_v``              0.343     0.358     0.315
``power_mw``             2.80      2.85      2.66
``coarse_units``         26        15        39
``tail_code``            3         5         1
``f0_ghz``               3.248     3.224     3.278
CPU seconds              566       518       537
=======================  ========  ========  ========  ================

The phase-noise row holds at every corner. The symmetry row misses at typical (0.209) and fast
(0.220) and holds at slow (0.188), where the first core missed at fast alone (0.163 at
typical, 0.105 at slow, 0.210 at fast). The new core delivers more of its tail current at every
corner, and Γdc/Γrms rose with the delivered share on the first core as well (DR-27). A
narrower PMOS lowered Γdc in the first sweep below, but 120 um loses the start-up in band 63 at
slow (see the DCO note), so the PMOS is held at 135 um and the row stays open.

The core of 150 um NMOS and 120 um PMOS with the same tail (commits 0b3e3af and 7316098, the
same devices) gave Γdc/Γrms of 0.222 at typ, 0.190 at slow and 0.263 at fast, and -113.8,
-114.2 and -113.3 dBc/Hz.

The first core (100 um pairs, WP/WN = 1.0, tail of the first width) gave the figures below, in
run folders ``isf_typ``, ``isf_slow`` and ``isf_fast``. The crossings are the same bench with
``--at temp=-40`` at slow (``isf_slow_cold``, ss, 1.14 V, -40 C) and ``--at temp=125 --at
vdd=1.14`` at fast (``isf_fast_hot``, ff, 1.14 V, 125 C).

=======================  ========  ========  ========  =========  =========  ================
Figure                   typ       slow      fast      slow-cold  fast-hot   row
=======================  ========  ========  ========  =========  =========  ================
``pn_1mhz_dbc``          -115.4    -118.3    -114.2    -118.4     -114.7     at most -110
``pn_1mhz_white_dbc``    -122.2    -121.8    -122.6    -124.4     -119.6
``gamma_dc_ratio``       0.163     0.105     0.210     0.139      0.149      at most 0.2
``gamma_rms``            0.367     0.362     0.374     0.364      0.365
``corner_1f3_khz``       3827      1206      6038      2996       2087
``qmax_fc``              1898      1941      1865      2056       1543
``swing_v``              0.389     0.402     0.378     0.426      0.312
supply current (mA)      2.85      2.98      2.79      2.92       2.54
``power_mw``             3.42      3.40      3.52      3.33       2.89
``coarse_units``         28        15        44        16         44
``tail_code``            6         10        4         11         3
``f0_ghz``               3.224     3.208     3.236     3.206      3.233
CPU seconds              527       466       545       540        526
=======================  ========  ========  ========  =========  =========  ================

The phase-noise row holds at every corner and at both crossings, with the 1/f³ part included.
The symmetry row misses at the fast corner (ff, 1.26 V, -40 C) by 5%. Γ(x) there has the same
shape as at the other corners, but its positive lobe around the rising crossing of ``outp`` is
wider. The tank common mode (mean of the 32 bias points) sits at 0.62 vdd at fast and fast-hot,
0.57 vdd at typical, and 0.50 to 0.51 vdd at slow and slow-cold. We read this as the PMOS pair
being strong at ff while the search picks a small tail code (4 and 3), so the NMOS side, limited
by its tail, pulls down more slowly than the PMOS side pulls up. The common mode does not order
every run, though, since slow-cold has a lower common mode than slow and a larger Γdc.

The 1/f corner of the device noise against its white density at f0 (``corner_1f_khz``) is 78 to
118 MHz over these runs, and the 1/f³ corners of 1.2 to 6.0 MHz follow from it and Γdc. We did
not split the flicker density by device in these runs.

Sizing sweep
------------

These sweeps were run in the first loop, on the core of that loop (60 um NMOS pair, a fixed tail
of ``tail_ratio`` x ``itail``, no tail code), at the typical corner, with the bench of that loop
(kicks of one sign, 10 fF loads) on copies of ``dco.sp`` with ``wn``, ``wp`` and ``tail_ratio``
set on the core instance. The mirror input is 100 uA, so the
nominal tail current is ``tail_ratio`` · 100 uA. Power is the DCO supply alone, and the tail
delivers less than its nominal current because it runs near triode. Every run lands on the
band nearest 3.2 GHz (coarse units 28 to 37). The sweep ran with a coarse switch of 14 um and
2 fF wire estimates on the fine control lines, before they became 16 um and 10 fF.

The first sweep holds ``wn`` = 60 um and ``tail_ratio`` = 46 and changes ``wp``.

=======  ========  ==========  ========  ==========  ============  ==============  =========
WP/WN    wp (um)   Γdc/Γrms    Γrms      swing (V)   L white       f_1/f³ (kHz)    P (mW)
                                                     (dBc/Hz)
=======  ========  ==========  ========  ==========  ============  ==============  =========
1.0      60        0.025       0.358     0.412       -123.5        206             3.76
1.25     75        0.040       0.359     0.433       -123.6        600             3.98
1.5      90        0.053       0.360     0.447       -123.5        1148            4.12
2.0      120       0.078       0.365     0.461       -123.1        2540            4.30
2.5      150       0.102       0.370     0.468       -122.7        4237            4.40
=======  ========  ==========  ========  ==========  ============  ==============  =========

Γdc is positive at every ratio and falls linearly as the PMOS narrows, by about 0.019 for a
step of 1 in WP/WN, so it would reach zero near WP/WN = 0.5. The NMOS pair shares the tail,
which limits its pull-down, while the PMOS pair pulls straight from vdd. The node therefore
rises faster than it falls unless the PMOS is made narrower than a mobility ratio would
suggest. The white phase noise hardly moves, since Γrms and qmax change little. The 1/f³ corner
falls from 2.5 MHz to 0.2 MHz between WP/WN = 2 and 1.

The second sweep holds WP/WN = 1.0 (``wn`` = ``wp`` = 60 um) and changes ``tail_ratio``.

============  ===========  ==========  ==========  ============  ==============  =========
tail_ratio    nominal      Γdc/Γrms    swing (V)   L white       f_1/f³ (kHz)    P (mW)
              tail (mA)                            (dBc/Hz)
============  ===========  ==========  ==========  ============  ==============  =========
30            3.0          0.014       0.307       -121.4        56              2.78
38            3.8          0.026       0.371       -122.8        211             3.35
46            4.6          0.025       0.412       -123.5        206             3.76
62            6.2          0.006       0.454       -124.2        9               4.22
============  ===========  ==========  ==========  ============  ==============  =========

The swing stays proportional to the supply current at every point (0.108 to 0.111 V/mW), so
the tank is current limited throughout. What bends is the tail itself. The swing gained per
unit of ``tail_ratio`` halves from each step to the next (8, 5 and 2.6 mV), because the tail
drops out of saturation as the swing pulls the common mode down. Above 46 the extra nominal
current buys 10% more swing and 0.7 dB for 35% more tail. Γdc/Γrms stays between 0.006 and
0.026 over this sweep.

Choice
------

We took WP/WN = 1.0, which gave the smallest Γdc/Γrms of the ratios we ran (0.025 against 0.078
for WP/WN = 2.0) and cut the 1/f³ corner from 2.5 MHz to about 0.2 MHz in that sweep. A narrower
PMOS would lower Γdc further but also the start-up gain and the current that the stack carries
at ss, 1.14 V and -40 C. The first core of the amplitude search kept the ratio at 100 um each,
and its tail current came from the search instead of a fixed ``tail_ratio``. At that core
Γdc/Γrms was 0.105 to 0.210 over the corners (see the results above), far above the 0.025 of the
sweep, and the fast corner missed the symmetry row. The present core (150 um NMOS, 135 um PMOS)
was sized for the start-up from rest (see the DCO note). We have not found which change moved it (wider pairs, a lower tail current set
by the detector, the larger tail node, or the kicks of both signs).

One run at the fast corner on a copy of the tree with ``wp`` = 80 um (WP/WN = 0.8) and the fine
fingers at 0.17 um (run folder ``wp80/isf_fast``) gave Γdc/Γrms = 0.191, -114.8 dBc/Hz in total,
a swing of 0.397 V and 3.00 mA at tail code 5 on band 46. The narrower PMOS lowers the common
mode, so the detector lets the swing grow and the search picks one more unit. The same copy at
the slow-cold crossing (run folder ``wp80/isf_slow_cold``) never raised ``swing_high``. The
search ran to tail code 15, where the swing was 0.427 V and the current 2.97 mA against 2.92 mA
at code 14, so the current was set by the headroom again, and its noise deck then failed to find the
operating point at one of the held bias points, so that run gave no phase noise. A copy with
``wp`` = 60 um and the same fingers at fast (run folder ``wp60/isf_fast``) gave 0.158, -116.1 dBc/Hz, 0.432 V and
3.39 mA at tail code 7. WP/WN therefore trades the symmetry row
at fast against the tail-code row at slow-cold, and neither 1.0 nor 0.8 holds both. We keep 1.0
and list the fast corner as unmet. A ratio near 0.9, or a tail that needs less headroom, has not
been run.

Limits of the estimate
----------------------

* Each noise point is a quasi-static operating point. The tail node and the mirror are solved
  at DC at each phase, so the tail noise near 2 f0 and the slow response of the tail node are
  not modelled.
* The white density at f0 stands for every harmonic of Γ. The DC term of Γ sees the
  low-frequency density instead, and that part is carried by the 1/f³ corner.
* Every source is treated as one noise current modulated in magnitude over the cycle. The tail
  current enters ``outp`` in one half of the cycle and ``outn`` in the other, so its low-frequency
  noise reaches the phase with a sign that alternates, and part of it cancels. The 1/f³ corner
  is therefore likely high while the tail dominates the flicker noise.
* A kick of 1% of qmax leaves a second-order error of up to 2% of the peak of Γ. The kicks
  alternate in sign, so that error leaves Γdc but still adds to Γrms.

Checks of the extraction
------------------------

``tests/test_isf.py`` feeds the same functions with sampled waveforms of known ISF: a lossless
LC tank whose state jumps by Δq / C at each kick (Γ = cos x), the same tank against a reference
run and with kicks of both signs, a sine whose phase steps by a prescribed Γ with a DC part
and a slow drift of the period, and the same sine with an added step that keeps its sign, which
alternating kicks must remove from Γdc. The first kick lands on a crossing, as in the bench. The tests
compare Γ point by point, Γrms, Γdc, qmax, L(Δω) and the corners with closed forms tight
enough that a factor of 2 in charge or qmax, a reversed phase sign or a falling-edge reference
fails. The white term is checked at 0.1, 1 and 10 MHz and the total with a 1 MHz 1/f³ corner at
0.2, 1 and 5 MHz, so a script that ignores the offset fails. Missing, empty, NaN and wrongly
shaped inputs must raise ``IsfInputError``, and the extraction test reaches the pairing check
and the missing or NaN reference with the arguments in their right order.
