Loop model
==========

The loop model is an ngspice deck in which the oscillator, the dividers, the PFD and the TDC
work in the phase domain and the controller RTL runs in XSPICE through d_cosim. Every parameter
of the model is fitted at each corner to runs of the schematic blocks, which the model bench makes
itself, and the Python loop equations use the same fitted parameters. Every figure below is a
model figure, fitted to the block runs of ``signoff/pll.toml``, where the TDC line is its extracted
layout and every other block its schematic.

Model deck
----------

Two Verilog-A modules, compiled by OpenVAF in the run folder, carry the analog side. Both are
continuous-time only.

- ``dco_divided`` (``model/dco_divided.va``) takes the coarse and fine codes and the
  temperature, computes the DCO frequency from the fit of the corner, and integrates the excess
  time of the DCO against a clock at 3.2 GHz, in ns (node ``x``). A tracker holds the DCO time of
  the last divider release (node ``release``), and the divided phase counts from it, so the first
  divided edge comes 16 DCO cycles after the release, as in the divider chain. The divided clock
  (``div``) is a voltage with edges of about 35 ps behind 1 kΩ and an output capacitance. The
  model runs set that capacitance to 0, which makes the edges algebraic and saves time points. The
  settling run drives the transistor PFD from it with 10 fF in place.
- ``tdc_phase`` (``model/tdc_phase.va``) is the PFD and the TDC quantiser. It reads the divided
  phase from ``x`` and ``release``, takes the time from each reference edge to its divided edge at
  the reference edge, and compares it with the ten code edges that the TDC bench's sample run gave
  at the corner. These edges carry the step, offset and range of the measured line, and its
  unevenness. A divided edge later than the capture gives done low and up high, an earlier one
  the lowest code, as the line and the decoder give them.
- The PFD state goes through the divider restart. While ``pfd_rst_n`` is low, ``tdc_phase``
  tracks the divided phase and the time, and the first reference and divided edges after the
  release are the first pair it compares, as in the transistor PFD.

The controller is ``tb/pll_ctrl_cosim.sv`` with its register presets as parameters, inside a
model top (``model/controller.py``) that models the swing detector as a threshold on the tail
code and gives the coarse and fine codes in binary. That top needs 15 bridges where the bank
lines need 83, and each bridge costs time at every time point. clk_ctl and rst_n come from a
digital source, so the only analog breakpoints are the code changes, and a model run takes 6 to 9
time points a reference cycle.

.. list-table:: Scales of the model's nodes
   :header-rows: 1

   * - node
     - scale
   * - ``coarse``, ``fine``
     - 1 V for 100 units or LSB
   * - ``temp``
     - 1 V for 100 °C
   * - ``fnoise``
     - 1 V for 1 MHz added to the DCO frequency
   * - ``tnoise``
     - 1 V for 1 ps of delay on every divided edge
   * - ``x``, ``release``
     - 1 V for 1 ns
   * - ``freq``
     - 1 V for 1 GHz
   * - ``err``
     - 1 V for 1 ps of phase error at the last reference edge, positive when the divided edge is late

Loop equations
--------------

``model/linear_loop.py`` holds the equations of the loop budget. One fine LSB (``f_lsb``) held
for one reference cycle moves the divided edge by ``T_ref f_lsb / f_dco``, so the loop gain in
TDC half-steps (``Δ/2``) per cycle per LSB is::

    g = T_ref * f_lsb / f_dco / (Δ / 2)

The filter is ``C(z) = Kp + Ki / (1 - z^-1)``. The code moves on clk_ctl, half a reference cycle
after the edge that it answers, so it acts for half of the following cycle and half of the next
(``D(z) = (1 + z^-1) / 2`` for a latency of 0.5). The DCO integrates the code into the divided
edge, and the open loop is::

    L(z) = g * C(z) * D(z) / (z - 1),    z = exp(j 2 pi f / f_ref)

The bandwidth is the closed-loop -3 dB point: the frequency above which ``H = L / (1 + L)`` stays
under -3 dB, not the crossover of ``L``. The phase margin is 180° plus the phase of ``L`` where
``|L| = 1``, unwrapped from low frequency. The rows take ``g`` from the locked loop, not from the
step (see locked gain below).

Locked gain
~~~~~~~~~~~

In lock the word is ±1 half-step in every cycle of the jitter record, because the detector error (0.6 to
1.1 ps rms) is small against the TDC step. The detector's small-signal gain is then set by that
error, not by the step. The bench takes it from the quantiser's describing function
(``model/describing.py``) for a Gaussian input with the mean ``μ`` and sigma ``σ`` of the
detector error that a seeded-noise run measures::

    K = Σ_k (w_k+1 - w_k) φ((e_k - μ) / σ) / σ,     g = T_ref f_lsb / f_dco * K

with ``e_k`` the ten code edges of the corner's TDC and ``w_k`` the word on each side of an edge
as the filter weighs it (-21, -7, ..., 9, 21 half-steps). Near lock only the edge at the zero of
the word counts, and ``K`` is about ``0.8 (Δ/2) / σ`` times the linear gain ``2/Δ``. Bussgang's
gain (covariance of word and error over the error's variance) is printed as a check and agrees
within 1% in the runs below.

Each set of gains gets the ``σ`` of its own noise run, because a larger Kp dithers the code further
and lowers ``K``. ``Kp`` and ``Ki`` are read back from the logic in each run (the model top brings
the filter's registers out), and the acquisition gains are 4 Kp and 8 Ki of the registers:

.. list-table::
   :header-rows: 1

   * - gains
     - noise run
     - used for
   * - calibrated (gain calibration's Kp)
     - the jitter run, 20480 cycles
     - ``bandwidth_mhz`` and the margin
   * - reset (``GainBypass``)
     - 8192 cycles after lock
     - the margin
   * - acquisition (``GainBypass``, ``AcqMode`` 2)
     - 8192 cycles after lock
     - the margin

``phase_margin_deg`` is the least of the three margins.

The result is checked in the same corner by a probe run: the noise of the jitter run in 64 bins
instead of 160 (the same density, a third of the cost), and a sine of 0.25 ps added to every
divided edge at two frequencies, one after the other, 0.8 and 1.25 times the -3 dB point of the
calibrated loop, rounded to 50 kHz. Each probe runs 20 µs and is then recorded for 0.8 ms
(80000 cycles, a whole number of periods), and the closed-loop transfer is the ratio of the DCO's
excess time to the probe at the probe frequency. The same record gives the detector error as a
check (``error = probe - excess``).

The linear jitter budget integrates from 10 kHz to 40 MHz the one-sided time-error densities of:

.. list-table::
   :header-rows: 1

   * - source
     - density at the output
   * - TDC quantisation (mid-rise word)
     - ``2 (Δ²/12) / f_ref |H|²``
   * - fine-code rounding
     - ``2 ((g Δ/2)²/12) / f_ref |D / (z - 1) / (1 + L)|²``
   * - DCO
     - ``2 L_w (1 MHz / f)² (1 + f_1/f³ / f) / (2 π f_dco)² |1 / (1 + L)|²``
   * - refbuf, PFD, TDC line, divider chain
     - ``2 σ² / f_ref |H|²`` each, σ the edge jitter of the block

``L_w`` is the white part of the DCO phase noise at 1 MHz and ``f_1/f³`` its 1/f³ corner. The
total is the root sum of squares. ``tests/test_model_linear.py`` compares each term with the
closed form of a first-order loop and checks that missing, signed or garbled inputs are refused.

Block runs
----------

The bench (``model/bench.py``, the ``model`` command bench of ``signoff/pll.toml``) includes
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in its own decks and makes every block run that the
model needs at the corner. It shares no results with the other benches.

Amplitude search
~~~~~~~~~~~~~~~~

``benches/amplitude.search`` gives the tail code that the sequencer's amplitude search finds at
the band of the sequencer's band search (``amplitude.sequencer_band``, two probe runs at tail code
15). The DCO runs, the phase-noise runs and the swing detector of the model top use it. Up to the
release before this one the model searched at band 32 whatever the corner.

DCO fit
~~~~~~~

``benches/dco_runs.run_codes`` runs the DCO assembly with its loads as in ``pll_analog`` at one
coarse code, stepping the fine code through a list. The header of the corner is used with its
temperature replaced, so one corner gives runs at -40, 27 and 125 °C, all at the loop decks'
largest step of 6.25 ps. The fit is linear in the tank's capacitance::

    1/f² [1/GHz²] = a0 + a1 dT + a2 dT² + (b0 + b1 dT) n + (c0 + c1 dT) k + d0 k² + e0 n k

with ``n`` coarse units, ``k`` the fine code and ``dT = T - 27 °C``. ``d0`` takes the bend of the
varactors between the fine ends, and ``e0`` the smaller share of the fine bank at the smaller
swing of a higher band. The bench picks the bands from its own runs:

.. list-table::
   :header-rows: 1

   * - run
     - temperature
     - fine codes
   * - band 32, and band 16 or 48 on the side of the target
     - 27 °C
     - 0, 256, 511
   * - the operating band (3.2 GHz at code 256), also the check
     - 27 °C
     - 0, 128, 256, 384, 511
   * - the operating band
     - -40 and 125 °C
     - 0, 256, 511
   * - the band of the target there, or 8 units off when that is within 4
     - -40 and 125 °C
     - 256
   * - the operating band at half the step
     - 27 °C
     - 0

The far bands at the ends only set how the coarse step moves with temperature, so one code each
is enough. The operating band at 27 °C is predicted by a fit made without it, which gives the
check residual. Every frequency is corrected for the trapezoidal rule before the fit by
``f = f_h / (1 - k (2 π f h)²)``, with ``k`` from the pair of runs at ``h`` = 6.25 ps and
``h/2``, which share the same start and window. The Verilog-A DCO therefore gives the true
frequency, and a deck that must copy a time step sets ``trap_step``.

TDC
~~~

``benches/tdc_transfer.sample`` gives the ten code edges of the transistor line at the corner, from
a short grid and a bisection of the brackets to 1.25 ps. The model uses the edges as they are.

DCO phase noise
~~~~~~~~~~~~~~~

``model/dco_noise.py`` runs the isf bench's decks at the operating band, fine code 256 and the
tail code of the search, with a lighter set: 16 kicks, 12 cycles apart, with 6 settling cycles,
where the isf bench kicks 32 phases. Shorter spacing or settling moved the 1/f³ corner by tens of
percent. The .noise runs at the 32 bias points sweep only what the result reads, 1 to 10 kHz at
10 points a decade (the flicker corner) and three points around f0 (the white density), 14
points where the isf bench sweeps 71. The result is the white phase noise at 1 MHz and the
1/f³ corner.

Other blocks
~~~~~~~~~~~~

``model/block_noise.py`` gives the edge jitter of the PFD, the TDC line and the divider chain,
and the refbuf bench's own deck gives the refbuf's. A transient of each fixture finds the
crossing of every stage along the path of an edge, then a .noise run holds the stage's nodes at
their values at that crossing and gives the noise current into its output. The edge jitter of
a stage is that current integrated over the time the node takes to swing through half its swing,
white part and flicker part (10 kHz to 50 MHz), over the stage current. The stages of a path add
in power. The PFD adds both its paths, and the TDC line both lines up to the arbiter of the fifth
stage, where the word turns.

Model runs
----------

Every model run is a cold start: reset, the bias and DCO wait, the amplitude search against the
threshold swing detector, the band search, the divider and PFD restart, acquisition, ratio
learning, lock and gain calibration, all in the RTL.

- **Lock sweep.** 48 cold starts: 16 start phases (the fraction of a DCO cycle already run at
  each divider release, 0 to 15/16) at -40, 27 and 125 °C, whose band searches pick the three
  bands around the target. Each run ends 300 reference cycles after the lock flag rises, past gain
  calibration, or at 35 µs. ``lock_time_us`` is the worst time from power-up to the lock flag that
  then stays high, band search included. A run that never locks makes it 35 µs, and
  ``lock_failures`` counts such runs.
- **Ramps.** Two ramps, -40 to 125 °C and 125 to -40 °C, each in 1 ms from 40 µs. The drawn DCO
  drifts only about 1.5 coarse steps over the range, so a ramp from mid-code never reaches a
  tracking threshold. Each ramp therefore starts from a band-search landing 40 fine codes inside
  the threshold that its drift moves toward (344 when the fine code rises, 168 when it falls).
  The bench finds the band whose lock point at the start temperature lies nearest that code, and
  gives the model DCO a constant offset of less than half a coarse step that puts the lock point
  exactly there. The band and the landing code are preset (``BandBypass``), and the amplitude
  search, acquisition, ratio learning, lock and gain calibration run as in a cold start.
  ``ramp_coarse_steps`` is the fewer coarse steps of the two ramps, ``ramp_slips`` the more slips
  (one as soon as the error passes half a cycle), ``ramp_peak_error_ps`` the larger peak of the
  phase error at the detector, and ``ramp_lock_held`` is 1 only when the flag is high at every
  edge of both ramps.
- **Noise run.** A cold start at the corner's temperature with seeded noise (``SIGNOFF_SEED``,
  1 when empty): white and 1/f frequency noise of the DCO from its white phase noise and 1/f³
  corner, and white edge noise from the refbuf, PFD, TDC line and divider estimates. The noise is
  a multitone of 160 sines on a logarithmic grid from 2 kHz to 49 MHz, each carrying the density of
  its bin, with phases from a seeded generator. 20480 edges of the excess time from 20 µs after
  the 35 µs cold start give the jitter from 10 kHz to 40 MHz (Hann window, straight line removed).
  The quantisers and the logic's arithmetic act as in every run.

``jitter_ps`` is the larger of the linear budget and the noise run. A noiseless run shows only
deterministic jitter and is never reported as random jitter.

Quick cold start
~~~~~~~~~~~~~~~~

``make`` runs ``model/quick.py``, which runs the bench at typical with ``MODEL_QUICK=1``
(``signoff sim`` passes the environment to the bench). The bench then fits two bands at 27 °C
only, without the trapezoidal correction, takes the tail code from reset (8) and the TDC line at
its design step (7 ps) instead of their runs, and makes one cold start, band search to lock. Its
figures are named with the prefix ``quick_``, so no row reads them, and ``model/quick.py`` fails
when the cold start does not lock.

Runs for the loop bench
~~~~~~~~~~~~~~~~~~~~~~~

``benches/loop.py`` calls two functions of the model at each corner:

- ``settling.settling_run``: the behavioural DCO and dividers with the corner's fit, the refbuf,
  PFD and TDC line as transistors, and the controller in d_cosim, from a phase error of 12 TDC
  half-steps and a fine code 4 LSB off, until the lock flag has been high for 64 cycles.
- ``agreement.model_step``: the model from the start of the transistor step run, with a local
  DCO through the frequency and fine gain measured in that run, for the model agreement row.

Figures
-------

The figures come from the model bench at each corner,
``signoff sim signoff/pll.toml model --corner C -j 1`` on commit 905e3ef, seed 1, fitted to
block runs in which the TDC line is extracted and every other block is schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - limit
   * - ``jitter_ps``
     - 0.624
     - 0.572
     - 0.492
     - 1.5 (stretch 1.2)
   * - ``bandwidth_mhz`` (calibrated gains, locked gain)
     - 3.50 (Kp = 28/64)
     - 4.15 (Kp = 55/64)
     - 4.29 (Kp = 19/64)
     - 0.8 to 3.2
   * - bandwidth with the linear gain and Kp = 0.07/g (MHz)
     - 1.47
     - 1.45
     - 1.46
     - -
   * - bandwidth with the reset gains (MHz)
     - 5.89
     - 2.88
     - 11.76
     - -
   * - ``phase_margin_deg`` (least of the three below)
     - 47.5
     - 60.5
     - 35.2
     - 45
   * - margin, calibrated / reset / acquisition gains (°)
     - 75.2 / 72.0 / 47.5
     - 74.4 / 75.7 / 60.5
     - 74.2 / 64.8 / 35.2
     - -
   * - margin with the acquisition gains and the linear gain (°)
     - 63.8
     - 69.7
     - 53.7
     - -
   * - detector error, calibrated / reset / acquisition (ps rms)
     - 0.848 / 0.794 / 1.112
     - 1.114 / 1.118 / 1.386
     - 0.588 / 0.600 / 0.986
     - -
   * - locked gain g over the linear gain, calibrated
     - 2.48 (Bussgang 2.49)
     - 2.70 (Bussgang 2.71)
     - 2.78 (Bussgang 2.79)
     - -
   * - words of ±1 in the jitter record
     - 1.000
     - 1.000
     - 1.000
     - -
   * - probe 1: MHz
     - 2.80
     - 3.30
     - 3.45
     - -
   * - probe 1: measured gain (dB), phase (°)
     - +1.30, -142
     - -0.89, -56
     - +4.17, -65
     - -
   * - probe 1: describing function gain (dB), phase (°)
     - -1.96, -55
     - -1.94, -56
     - -2.00, -57
     - -
   * - probe 2: MHz
     - 4.35
     - 5.20
     - 5.35
     - -
   * - probe 2: measured gain (dB), phase (°)
     - -11.71, -139
     - -3.02, -79
     - +0.32, -117
     - -
   * - probe 2: describing function gain (dB), phase (°)
     - -4.26, -73
     - -4.28, -77
     - -4.27, -77
     - -
   * - ``lock_time_us`` (worst of 48, none unlocked)
     - 23.23
     - 23.71
     - 23.01
     - 30
   * - ``ramp_coarse_steps`` (up, down)
     - 1 (1, 1)
     - 1 (1, 1)
     - 1 (1, 1)
     - at least 1
   * - ``ramp_peak_error_ps`` (up, down)
     - 11.17 (10.88, 11.17)
     - 16.39 (16.33, 16.39)
     - 13.26 (13.26, 9.90)
     - 40
   * - ``ramp_slips``, ``ramp_lock_held``
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
   * - DCO offset of the landings, up / down (MHz)
     - -1.49 / -1.34
     - -2.82 / +3.98
     - -2.79 / -3.07
     - -
   * - TDC mean step (ps), fine LSB (kHz)
     - 5.26, 125.8
     - 7.53, 99.2
     - 4.09, 154.3
     - -

The bandwidth row misses at every corner. Gain calibration sets Kp for Kp·g = 0.07 with ``g`` the
large-signal slope of its 8 LSB steps, which gives 1.46 MHz with the linear gain, while the locked
detector gain is 2.5 to 2.8 times that slope. The phase-margin row misses at fast, where the
acquisition gains (4 Kp and 8 Ki of the reset registers, not set by gain calibration) leave
35.2°; the calibrated and reset gains keep 64° or more at every corner.

The probes do not confirm the describing function. At slow the measured phase is within 3° of it
and the magnitude 1.1 to 1.3 dB higher, so the measured -3 dB point lies near 5.2 MHz. At typ and
fast the measured transfer peaks (+1.3 dB at 2.8 MHz at typ, +4.2 dB at 3.45 MHz at fast) and lags
the describing function by 8 to 88°. The words are ±1 in every cycle, so the loop's own dither
sets much of the detector error, which is then no Gaussian noise, and the describing function
understates the locked gain there. Both rows stay pending. The design change that they need is a gain calibration that
measures the locked small-signal gain (for example by correlating the words with a small known
fine-code dither) and acquisition gains taken from it. It was not made in this release.

Attempts at the locked bandwidth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bandwidth row misses because the locked loop runs faster than gain calibration sets it. The
probe tones measure the locked transfer directly, and they show why neither of the two attempts
below moves it: the fine code is a whole number, and in lock the integrator settles where its
rounding flips with the word, so every flip of the word from -1 to +1 steps the code by a whole
LSB whatever Kp is, as long as 2 Kp is under one LSB. The proportional step in lock is then one
LSB (an effective Kp of 1/2), against calibrated Kp of 0.30 to 0.45 at typ and fast. The
describing function with the register's Kp therefore reads the bandwidth low, and a lower Kp
changes nothing in lock.

**Weight of 3/8 on the ±1 words (commit 5a25c1e, reverted in fb2ab44).** The filter weighed the
words of ±1 half-step 3/8 in both paths, with every larger word at full weight, so that the locked
small-signal gain would fall by 3/8 while steps, ramps and acquisition kept the full gain.
``signoff sim signoff/pll.toml model --corner C -j 1`` on that commit gave:

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - ``bandwidth_mhz`` by the describing function
     - 1.48
     - 1.20
     - 1.51
   * - ``phase_margin_deg`` (least, the acquisition gains)
     - 62.8
     - 69.1
     - 52.5
   * - probe 1: MHz, measured, describing function
     - 1.20, +2.41 dB -18°, -1.78 dB -54°
     - 0.95, +1.03 dB -66°, -1.50 dB -55°
     - 1.20, +0.64 dB -2°, -1.69 dB -54°
   * - probe 2: MHz, measured, describing function
     - 1.85, +3.10 dB -58°, -4.51 dB -69°
     - 1.50, -5.03 dB -109°, -4.57 dB -70°
     - 1.90, +2.38 dB -9°, -4.57 dB -69°
   * - detector error (ps rms), without the weight (commit 905e3ef, the core before the resize) and with it
     - 0.848, 0.841
     - 1.114, 1.284
     - 0.588, 0.587
   * - ``ramp_peak_error_ps`` (up, down)
     - 29.0 (25.4, 29.0)
     - **41.2 (34.9, 41.2)**
     - 20.8 (20.8, 20.8)
   * - ``lock_time_us``, ``jitter_ps``
     - 23.49, 0.584
     - 23.46, 0.856
     - 23.08, 0.492

The describing-function rows read as met, but the probes contradict them: at typ and fast the
measured transfer rises above 0 dB at 1.9 MHz with almost no phase lag, where the describing
function gives -4.5 dB, and the detector error is unchanged at typ and fast, because the code
sequence in lock is the same. The weaker integrator (±1 words give it 3/8 of their value) raised
the ramp's peak error from 11 to 16 ps to 21 to 41 ps, over the 40 ps limit at slow. The weight was
reverted.

**Gain calibration by a closed-loop dither, acquisition at 2 Kp and 4 Ki (commit 45f9040,
reverted in the commit that follows its merge).** Gain calibration added a ±1 LSB dither in the
pattern +1, -1, -1, +1 to the fine code for 16384 cycles with the loop closed, correlated the
words with the dither's edge displacement to read the locked gain, and set Kp·g = 0.07 with it.
The acquisition gains fell from 4 Kp and 8 Ki to 2 Kp and 4 Ki. The same bench on that commit
gave:

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - calibrated Kp, calibration's gain over the describing function
     - 11/64, 1.02
     - 18/64, 1.12
     - 7/64, 0.96
   * - ``bandwidth_mhz`` by the describing function
     - 1.50
     - 1.31
     - 1.54
   * - ``phase_margin_deg`` (least, the acquisition gains)
     - 57.7
     - 66.8
     - 48.0
   * - probe 1: MHz, measured, describing function
     - 1.20, +2.68 dB -17°, -1.71 dB -54°
     - 1.05, -1.29 dB -71°, -1.67 dB -55°
     - 1.25, +1.11 dB -3°, -1.80 dB -54°
   * - probe 2: MHz, measured, describing function
     - 1.85, +3.19 dB -55°, -4.40 dB -69°
     - 1.65, -5.82 dB -119°, -4.64 dB -70°
     - 1.90, +2.49 dB -9°, -4.40 dB -69°
   * - ramp peak error (ps, up and down), lock held
     - 29.5, 34.0, held
     - **39.0, 45.1, lost in both**
     - 30.1, 26.3, held
   * - ``lock_time_us``, ``jitter_ps``
     - 25.18, 0.575
     - 24.84, 0.878
     - 23.83, 0.492

The calibration read the locked gain within 4 to 12% of the describing function, as intended,
and the rows computed with the register's Kp read as met. The probes again show the loop
unchanged at typ and fast, for the reason above: a Kp of 7/64 to 18/64 moves the integer code no
less than 28/64 did. The lower Ki slowed the integrator, and the ramp at slow lost lock. The
change was reverted. A fresh review of it (R4-1 to R4-6 in the design review) had predicted the
ramp failure from a model of its own.

What is left
^^^^^^^^^^^^

The locked bandwidth is set by the fine LSB, not by Kp, as long as 2 Kp is under one LSB. To
bring it into 0.8 to 3.2 MHz the proportional step in lock must fall under one LSB, which needs a
finer step in the DCO than the fine bank's LSB, such as a dithered fractional LSB clocked from a
faster divided clock or a smaller varactor for the proportional path. That changes the plan and
the DCO, and is not in this release. The bench's bandwidth and margin rows come from the
describing function with the register's Kp, so they can read as met while the loop is not; the
probes are the measured check, and the rows must be read from the measured transfer before they
can stand as met.

CPU time
--------

CPU seconds of one thread, from the bench's own count of each part, in the runs above (two
corners at a time, with the other helpers' simulations on the same eight cores).

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - typ
     - slow
     - fast
   * - amplitude search
     - 2 band probes, DCO trials
     - 146
     - 119
     - 137
   * - DCO fit
     - 8 runs
     - 435
     - 410
     - 347
   * - TDC code edges
     - ``tdc_transfer.sample``
     - 344
     - 266
     - 335
   * - DCO phase noise
     - settled run, 16 kicks, .noise at 32 points
     - 248
     - 251
     - 248
   * - other blocks
     - refbuf deck, detector and divider fixtures
     - 374
     - 225
     - 662
   * - lock sweep
     - 48 cold starts to 300 cycles after lock
     - 113
     - 106
     - 88
   * - ramps
     - 2 x 1.045 ms
     - 234
     - 248
     - 217
   * - noise run
     - 260 µs
     - 50
     - 64
     - 66
   * - reset and acquisition noise runs, probe run
     - 2 x 137 µs, 1.70 ms
     - 326
     - 359
     - 307
   * - total
     -
     - 2272
     - 2049
     - 2406

The two ramps, the reset and acquisition noise runs and the probe run add 440 to 510 CPU seconds
a corner to the release before this one, whose one ramp took 76 s at typ
(``signoff sim signoff/pll.toml model --corner typ -j 1`` on commit 60a6593, 1658 s in all,
against 2272 s now). The bench takes 34 to 40 CPU minutes a corner.

Limits of the model
-------------------

- The DCO's frequency depends on the codes and the temperature only. The tail code, dco_en and
  the supply do not move it, and the swing detector is a threshold at the tail code that the
  amplitude search found.
- The TDC keeps the code edges of the corner's own temperature through the ramp.
- The ramps' DCO is the corner's fit moved by a constant offset of at most 4 MHz (less than half
  a coarse step), so that the landing lies exactly 40 codes inside the threshold.
- The detector's small-signal gain is the describing function of a Gaussian input with the
  measured statistics. The probe runs show that it understates the locked gain where the words
  are ±1 in every cycle.
- The PFD counts the unwrapped phase from its release. Past a whole cycle it does not slip as the
  transistor PFD would, so the ramp counts a slip as soon as the error passes half a cycle.
- The divider release lands within a few ps of the reset edge, where the tracker freezes inside
  the time step of the reset ramp. The model runs do not depend on it. A comparison with
  transistors from one start takes the first phase error from both runs, as ``model_step`` does.
- The three bands of the lock sweep are the bands that the search picks at -40, 27 and 125 °C.
  The DCO drifts by about two coarse steps over that range, so they are neighbouring bands.
- The block noise treats each stage's noise as white over its switching window, plus the flicker
  part from 10 kHz to 50 MHz, and adds the stages in power.

Failures and fixes
------------------

- **Analog detector too slow for the ramp.** The first model kept behavioural latches for the
  PFD and an integrating TDC, as in the behavioural loop deck. It took 475 to 612 time points a
  reference cycle at 0.4 ms each, which puts the 1 ms ramp near 8 CPU hours. The detector moved
  into the phase domain (``tdc_phase``), the reference became a digital clock, and the codes
  reach the model in binary. The ramp now takes about 6 points a cycle.
- **Breakpoints of the reference source.** Each corner of a PWL reference edge restarts the time
  step from about 1 ps, which cost some 11 points a corner. clk_ctl and rst_n now come from a
  digital source, which sets no analog breakpoint.
- **Seeded noise sources set breakpoints.** trrandom with a 1 ns hold adds a breakpoint at every
  sample, so the seeded noise is the multitone described above. In a free-running check the
  excess time of the model matched the sum of the same tones to 0.005 ps.
- **OpenVAF limits.** ``floor`` and ``ceil`` crash OpenVAF 23.5 (no LLVM intrinsic), so the
  detector rounds through an integer variable. Internal nodes with ``ddt`` gave NaN in the
  operating point, so the PFD state nodes are ports. A division by the frequency node gave NaN
  in the first Newton step until it was kept above 0.1 GHz.
- **Tracker ringing under trap.** A tracker with a 1 fs time constant that starts tracking from a
  held value rings at the size of the jump under the trapezoidal rule when the step is far longer
  than its time constant. The divider restart then came 0.19 ns late. The model decks integrate
  with Gear, which damps it. The DCO is a phase integrator here, so Gear costs no accuracy.
- **Name clash.** ``model/loop.py`` was shadowed by ``benches/loop.py`` on the bench's path, so
  the equations are in ``model/linear_loop.py``.
- **Fine-code windows too short.** With 1.5 ns windows a band near 3.1 GHz gave four crossings
  where the measure needs five.
- **Fit without a cross term.** A tank linear in coarse units and fine LSB left residuals of up to
  6.6 LSB (0.9 MHz) at typical, and the fine step at band 16 was 3% smaller in 1/f² than at band
  32. The coarse-times-fine term brought the residuals to 1.3 LSB rms and 2.6 LSB at most with
  the same runs.
- **Frequencies still settling.** The frequency rose by 0.35 to 0.5 MHz through the first window
  after the start and overshot by 0.3 to 0.7 MHz after each fine step, decaying over about 2 ns.
  The bias and swing now settle for 6 ns and each step for 1.8 ns.
- **Trapezoidal offset from unlike windows.** The first pair of runs compared code 256 after two
  steps at ``h`` with code 256 from the start at ``h/2``, and the settling of the two windows
  differed by more than the offset. The pair now compares code 0 in the first window of both runs,
  after the same start.
- **Operating point of the DCO runs at -40 °C.** At typical every DCO run at -40 °C failed its
  operating point ("initial timepoint", at a fine line or a code buffer) with the 1 TΩ shunts. The
  sparse solver rescued one band and not the next, and dropping the ``.ic``, more iterations or
  gmin stepping first did not help. With 10 GΩ shunts it converges. The bench repeats such a run
  once with 10 GΩ, and moved the trapezoidal pair to 27 °C. At 27 °C the two shunts gave
  frequencies within the scatter of the windows (-103 to +89 kHz over five codes, mean -10 kHz).
- **Empty seed.** signoff sets SIGNOFF_SEED to an empty string in a corner run, and reading it as
  a number stopped the bench at its last part. An empty seed now means seed 1.
- **Kit models not found.** The block-noise and settling decks ran ngspice without
  ``PDK=ihp-sg13g2``, so the kit's ``.spiceinit`` looked for its OSDI models in another kit and
  every transistor model was missing. Both now set it, as the other benches do.
- **Divider fixture.** The divider deck lacked ``circuits/div_chain.sp``, and the last halver's
  ``qb`` is the port net ``xdiv.qb4``, not an internal node of the halver.
- **Slow operating points in .noise.** Newton from zero failed on every held stage only after its
  full iteration count, before gmin stepping found the point, so two stages took 56 s. With
  ``noopiter`` each operating point starts with gmin stepping, and two stages take 5 s with the
  same currents and spectra within 1e-4. The DCO noise decks set it too.
- **The bench over its budget.** The previous full bench took about 45 CPU minutes a corner. The
  cold starts of the lock sweep now end 300 cycles after the lock flag rises, the DCO fit takes
  fewer runs and codes away from the operating band, the DCO noise kicks 16 phases and sweeps 14
  frequencies, and the TDC edges come from the TDC bench's sample run.
- **Detector operating point at fast.** In a run of the whole bench at fast (``signoff sim signoff/pll.toml model
  --corner fast``) the detector's transient deck for the block noise failed its
  operating point at ff and -40 °C ("trouble with node ctl_in"), with the 1 TΩ shunts as well. Its
  operating point now starts with gmin stepping (``noopiter``), with which the same deck runs. In the
  clean-clone CI run on that code the detector's noise deck then failed its held-stage operating
  points at fast ("NOISE operating point failed", gmin and source stepping failing too), so the
  model rows had no figure at fast in that release. The failing stages were 18, 20 and 22 of 48,
  the held mid nodes of the start side's offset, head and first cells; the same stage alone in a
  fresh deck solved (-3.19 mA for stage 18), so the cause is the start point that the stage before
  leaves, not the held point itself. Fix: each stage's op now checks that it left a current and
  its noise run a plot, and the deck quits at the first failure; the bench then starts a fresh deck
  at that stage and stops only when a stage fails as the first of a fresh deck. At fast, by hand on
  the CI run's header, only stage 18 failed chained, the deck from 18
  ran to the end, and the detector and divider decks took 326 CPU s. A failed op with its gmin and
  source stepping costs about 1.5 CPU minutes, so the first deck now stops instead of running the
  stages after it.
- **Bandwidth by formula (design review DR-24).** The bench computed the bandwidth and the phase
  margin from the linear detector gain ``2/Δ`` with the Kp of ``0.07/g``, so the row read 1.46 to
  1.48 MHz at every corner whatever the loop did (1.466 MHz at typ, Kp 30/64, in
  ``signoff sim signoff/pll.toml model --corner typ -j 1`` on commit 60a6593). In the locked loop
  every word of the jitter record is ±1, and the describing function of the measured detector
  error gives 2.5 to 2.8 times that gain. The rows now take the gain from the describing function
  of each noise run and the Kp and Ki read back from the logic, and a probe run checks them.
- **A ramp that never re-banded (DR-25).** The ramp started from the band search's landing near
  mid-code, and the drift of about 99 fine LSB at typ never reached code 128 or 384, so the same
  run at typ printed ``ramp_coarse_steps = 0``. The two ramps now start 40 codes inside the
  threshold that their drift moves toward, and each steps the coarse bank once at every corner.
- **Model top past d_cosim's port width.** With Kp and Ki added to the one output vector of the
  model top it carried 35 bits, and d_cosim carries at most 32 a port. ngspice then stalled after
  the operating point (a 3 µs run did not finish in 120 CPU s, against 0.5 s before). Kp and Ki
  now leave in a second output port.
- **DCO fit run lost its time step on the resized core.** In the clean-clone CI run on commit
  a586b44 the model bench stopped at typ: the fit run in band 32 at -40 °C with tail code 3
  (``c32_tm40_h6_25_n3``) ended with "Timestep too small" at 13.367 ns, 0.14 ns after the fine
  code stepped, while the core oscillated normally (1.07 V differential). A larger Newton
  iteration limit (``itl4=100``) failed at the same time point. The same deck with 10 GΩ shunts
  ran through in 60 CPU s, so the bench's retry with 10 GΩ, which covered a failed operating
  point, now covers a time step that collapses mid-run as well. With that retry, a run of the
  model bench at typ on commit 54f5e48 went on to the far band at -40 °C (``c40_tm40_h6_25_n1``),
  which did not fail but crawled for 35 CPU minutes with 1 TΩ and ran through in 27 CPU s with
  10 GΩ. Every fit run at -40 °C now takes 10 GΩ from the start. The bench's DCO fit alone
  (``measure_dco`` of commit fdd0ed7 at tail code 3, with the typ run's header and netlist) then
  ran its eight runs in 360 CPU s, with a fit residual of 0.82 LSB rms and 1.53 LSB at most on
  the check band. The rest of the bench was not rerun at typ on the resized core.
- **Lock time given as met without the tail code's push (review case A-3).** The README, the
  datasheet and the logic notes gave the lock-time row as met with about 7 µs to spare, while the
  model's DCO has one tail code: the amplitude search's rise in frequency after the band search,
  and the coarse walk that follows it, are not in its cold starts. The three documents now say
  that the figure comes from that model, and model_tail_push on the pending list says that the
  lock-time row waits on it.
