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
band                the coarse code nearest 3.2 GHz, from two 40-cycle runs at 16 and 48 units
                    (1/f² is taken as linear in the number of units)
fine code           256 (thermometer lines ``t0`` to ``t7`` high, binary lines low)
codes and enable    kit buffers (``sg13g2_buf_1``), one for every line that is high and one for
                    every line that is low, since no code moves during the run
bias                the ``bias`` block on its own supply, its other three outputs into the
                    diodes of ``cml_div2`` and ``cml2cmos``
load                10 fF on each of ``outp`` and ``outn``, an estimate of the divider and
                    buffer inputs
supply              the DCO alone on ``vdd``, so the supply current is the core power
==================  ==============================================================================

Method
------

A settled run of 48 cycles gives the frequency f0, the peak swing of ``outp`` and the core
power. A second run repeats it and then kicks ``outp`` 32 times, 12 cycles apart, each kick a
32nd of a cycle later in phase than the one before. A kick is a current pulse of 4 ps (1 ps
edges) that carries 1% of qmax. The amplitude error halves every cycle after a kick, so 6
cycles of settling leave about 2% of it.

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

The row figure ``pn_1mhz_dbc`` is the white term. ``pn_1mhz_total_dbc`` adds the 1/f³ part,
L · (1 + f_1/f³ / 1 MHz), and is printed for information.

Results at typical
------------------

Run: schematic, typical corner (tt, 1.2 V, 27 C, coil_scale 1.0), ``signoff sim
signoff/pll.toml isf --corner typ``, with the core as it stands (WP/WN = 2.0,
``tail_ratio`` = 46).

=======================  ============  =============================================
Figure                   Value         Meaning
=======================  ============  =============================================
``pn_1mhz_dbc``          -123.2        white L at 1 MHz, dBc/Hz (row: at most -110)
``pn_1mhz_total_dbc``    -117.6        with the 1/f³ part added, dBc/Hz
``gamma_dc_ratio``       0.080         abs(Γdc) / Γrms of ``outp`` (row: at most 0.2)
``gamma_rms``            0.364         Γrms of ``outp``
``gamma_eff_rms``        0.291         Γeff,rms
``gamma_eff_dc_ratio``   0.108         abs(Γeff,dc) / Γeff,rms
``qmax_fc``              2286          qmax of one node, fC
``corner_1f_khz``        224000        1/f corner of the device noise against in²_white
``corner_1f3_khz``       2620          1/f³ corner of the phase noise
``f0_ghz``               3.203         frequency on 30 coarse units
``swing_v``              0.463         peak swing of ``outp``
``power_mw``             4.29          DCO supply power
=======================  ============  =============================================

Γ(x) peaks at +0.50 just before the rising crossing of ``outp`` and at -0.55 at its falling
crossing, and is near zero at the top and bottom of the swing. The cycle mean of in² at f0 is
about 1.8e-21 A²/Hz, of which the coil gives 3.3e-22. The devices dominate below about
10 MHz with a flicker density that is 40 times higher at the phases where one side of the
pair is off than at the two crossings. That part is the tail current, which the mirror
multiplies by 46 together with the noise of the bias block and the mirror diode. It sets the
1/f corner of 224 MHz against the white density at f0, and so the 1/f³ corner.

The same bench at the other two corners (``signoff sim signoff/pll.toml isf --corner slow``
and ``--corner fast``) gives the following, again with WP/WN = 2.0.

=====================  ==========  ==========  ==========
Figure                 typ         slow        fast
=====================  ==========  ==========  ==========
pn_1mhz_dbc            -123.2      -122.5      -123.4
pn_1mhz_total_dbc      -117.6      -121.9      -115.1
gamma_dc_ratio         0.080       0.030       0.111
corner_1f3_khz         2620        133         5870
qmax_fc                2286        2109        2301
swing_v                0.463       0.436       0.457
power_mw               4.29        3.68        4.56
coarse_units           30          15          48
CPU seconds            372         374         349
=====================  ==========  ==========  ==========

Γdc grows from slow to fast, so the fast corner (ff, 1.26 V, -40 C) is the one to watch for
the symmetry row and the 1/f³ corner. The kicked run takes about four fifths of the CPU time.

Sizing sweep
------------

Run: schematic, typical corner, the bench above on copies of ``dco.sp`` with the core's
``wn``, ``wp`` and ``tail_ratio`` set on its instance. The mirror input is 100 uA, so the
nominal tail current is ``tail_ratio`` · 100 uA. Power is the DCO supply alone, and the tail
delivers less than its nominal current because it runs near triode. Every run lands on the
band nearest 3.2 GHz (coarse units 28 to 37). The sweep ran with a coarse switch of 14 um and
2 fF wire estimates on the fine control lines, before they became 16 um and 10 fF. Its
WP/WN = 2.0 row agrees with the typical run above within 0.002 in Γdc/Γrms and 0.1 dB.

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

We propose WP/WN = 1.0 (``wp`` = ``wn`` = 60 um) with ``tail_ratio`` = 46. It gives the
smallest Γdc/Γrms of the ratios we ran (0.025, against 0.078 for the present WP/WN = 2.0) and
cuts the 1/f³ corner from 2.5 MHz to about 0.2 MHz. The tail stays at the knee where the swing
stops following the nominal tail current. A narrower PMOS would lower Γdc further but also the
start-up gain, which must hold at the slow corner.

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
* A kick of 1% of qmax leaves a second-order error of up to 2% of the peak of Γ. We measured it
  once at typical, with an ideal 100 uA source feeding itail, by running the kicks with both
  signs, and it moved Γdc by about 0.001.

Checks of the extraction
------------------------

``tests/test_isf.py`` feeds the same functions with sampled waveforms of known ISF: a lossless
LC tank whose state jumps by Δq / C at each kick (Γ = cos x), the same tank against a reference
run and with kicks of both signs, and a sine whose phase steps by a prescribed Γ with a DC part
and a slow drift of the period. The first kick lands on a crossing, as in the bench. The tests
compare Γ point by point, Γrms, Γdc, qmax, L(Δω) and the corners with closed forms tight
enough that a factor of 2 in charge or qmax, a reversed phase sign or a falling-edge reference
fails, and they check that missing, empty, NaN and wrongly shaped inputs raise
``IsfInputError``.
