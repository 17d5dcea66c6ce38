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

Run: schematic, typical corner (tt, 1.2 V, 27 C, coil_scale 1.0).

Sizing sweep
------------

Run: schematic, typical corner, the bench above on copies of the DCO with the core's
``wn``, ``wp`` and ``tail_ratio`` overridden (itail is 100 uA, so the tail current is
``tail_ratio`` · 100 uA).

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
  is therefore an upper estimate when the tail dominates the flicker noise.
