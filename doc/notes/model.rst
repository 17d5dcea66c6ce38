Loop model
==========

The loop model is an ngspice deck in which the oscillator, the dividers, the PFD and the TDC
work in the phase domain and the controller RTL runs in XSPICE through d_cosim. Two Verilog-A
modules, compiled by OpenVAF in the run folder, carry the analog side:

- ``dco_divided`` (``model/dco_divided.va``) takes the coarse and fine codes and the
  temperature, computes the DCO frequency from the fit of this corner, and integrates the excess
  time of the DCO over a clock at 3.2 GHz, in ns (node ``x``). A tracker holds the DCO time of
  the last divider release (node ``release``), and the divided phase counts from it, so that the
  first divided edge comes 16 DCO cycles after the release, as in the divider chain. The divided
  clock (``div``) is a voltage with edges of about 35 ps behind a 1 kΩ, 10 fF output, which the
  logic counts during the band search. The model runs set the output capacitance to 0, which
  makes the edges algebraic and saves time points. The settling run will drive the transistor PFD
  from it, with the capacitance in place; that run is not built yet.
- ``tdc_phase`` (``model/tdc_phase.va``) reads the divided phase from ``x`` and ``release`` and
  gives the word of each reference edge: the time from the reference edge to its divided edge,
  taken at the reference edge, compared with the ten code edges of the TDC transfer run of the
  corner. It holds the PFD state through a restart. While ``pfd_rst_n`` is low it tracks the
  divided phase and the time, and the first reference and divided edges after the release are the
  first pair it compares, as in the PFD. A divided edge later than the capture gives done low and
  up high, an earlier one the lowest code, as the line and the decoder give them.

The deck (``model/deck.py``) drives the logic clock clk_ctl and rst_n from a digital source, so
the only analog breakpoints are the code changes. The controller is ``tb/pll_ctrl_cosim.sv`` with
its register presets as parameters, inside a model top (written by ``model/bench.py``) that
models the swing detector as a threshold on the tail code and gives the coarse and fine codes in
binary. That top needs 15 bridges where the bank lines need 83, and the bridges cost about 2.5 µs
each at every time point. The model runs at 6 to 9 time points a reference cycle.

Scales of the model's nodes:

.. list-table::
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

Equations
---------

The Python side (``model/linear_loop.py``) uses the same fitted parameters. One fine LSB
(``f_lsb``) held for one reference cycle moves the divided edge by ``T_ref f_lsb / f_dco``, so
the loop gain in TDC half-steps (``Δ/2``) per cycle per LSB is::

    g = T_ref * f_lsb / f_dco / (Δ / 2)

The filter is ``C(z) = Kp + Ki / (1 - z^-1)``. The code moves on clk_ctl, half a reference cycle
after the edge that it answers, so it acts for half of the following cycle and half of the next
(``D(z) = (1 + z^-1) / 2`` for a latency of 0.5). The DCO integrates the code into the divided
edge, and the open loop is::

    L(z) = g * C(z) * D(z) / (z - 1),    z = exp(j 2 pi f / f_ref)

The bandwidth is the frequency above which the closed loop ``H = L / (1 + L)`` stays under
-3 dB, not the unity-gain frequency of ``L``. The phase margin is 180° plus the phase of ``L``
where ``|L| = 1``, unwrapped from low frequency.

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
   * - refbuf
     - ``2 σ² / f_ref |H|²``, σ the edge jitter of the refbuf bench's .noise estimate

``L_w`` is the white part of the ISF estimate at 1 MHz and ``f_1/f³`` its 1/f³ corner, from the
isf bench run of the corner. The total is the root sum of squares.

DCO fit
-------

``benches/dco_runs.py`` runs the DCO assembly with its loads as in ``pll_analog``: the divider
chain (running), the clk_out buffer into 200 fF, the bias block and the wire estimates of the DCO
outputs, with every code line and enable through a kit buffer and the tail code from
``benches/amplitude.py``. One transient holds one coarse code and steps the fine code through 0,
128, 256, 384 and 511. The run starts at the operating point with 0.09 V across the coil, the
bias and swing settle for 6 ns, each code then lasts 3.6 ns, and the frequency is the mean of four
cycles from 1.8 ns after each step. The header of the corner is used with its temperature
replaced, so one corner gives runs at -40, 27 and 125 °C.

The fit is linear in the tank's capacitance::

    1/f² [1/GHz²] = a0 + a1 dT + a2 dT² + (b0 + b1 dT) n + (c0 + c1 dT) k + d0 k² + e0 n k

with ``n`` coarse units, ``k`` the fine code and ``dT = T - 27 °C``. ``d0`` takes the bend of the
varactors, and ``e0`` the smaller share of the fine bank at the smaller swing of a higher band.
The bench picks the bands from its own runs:

#. bands 32 and 16 (or 48, on the side of the target) at 27 °C, which give the band of 3.2 GHz at
   fine code 256;
#. that band at -40 and at 125 °C, and then at each end the band of the target there, or a band
   8 units away when the two are closer than 4;
#. that band at 27 °C again as a check, since it is not among the fitted bands at 27 °C;
#. the same band at half the time step, code 0, for the trapezoidal offset.

Every frequency is corrected for the trapezoidal rule before the fit by
``f = f_h / (1 - k (2 π f h)²)``, with ``k`` from the pair of runs at ``h`` = 6.25 ps and
``h/2``. The Verilog-A DCO therefore gives the true frequency. A deck that must copy a time step
sets ``trap_step``.

Fits by corner
~~~~~~~~~~~~~~

These fits come from ``measure_dco`` of ``model/bench.py`` run at each corner with the tail code
held at 8 (schematic, model fit). Residuals are measured minus fitted frequency in fine LSB of the
operating band, over the 30 fitted points, and at the check band.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - bands run (27 °C, -40 °C, 125 °C)
     - 32 16, 30 38, 30 22
     - 32 16, 18 26, 18 10
     - 32 48, 44 52, 44 36
   * - trapezoidal coefficient k
     - 0.058
     - 0.050
     - 0.061
   * - offset at 6.25 ps (ppm)
     - 922
     - 794
     - 964
   * - residual rms / max (LSB)
     - 0.96 / 1.81
     - 2.02 / 4.30
     - 0.94 / 1.91
   * - check band, max (LSB)
     - 2.05
     - 3.91
     - 1.57
   * - operating band and fine code at the corner's temperature
     - 30, 248
     - 17, 237
     - 45, 251
   * - fine LSB (kHz)
     - 136.0
     - 117.5
     - 157.5
   * - coarse step (MHz) and ratio R (LSB)
     - 8.59, 63.2
     - 9.80, 83.4
     - 7.45, 47.3
   * - bands of the target at -40 and 125 °C
     - 31, 29
     - 19, 17
     - 45, 43
   * - drift at fine 256 (ppm/°C)
     - -26
     - -25
     - -24
   * - CPU of the eight runs (s)
     - 465
     - 519
     - 504

At slow the residuals stay near 0.4 MHz with every extra term tried (fine² with temperature,
coarse², coarse times fine with temperature, fine³), so they are taken as the scatter of the
windows there. The drift of the DCO over -40 to 125 °C is about two coarse steps, which the fine
range covers without a coarse step.

Model runs
----------

Every model run is a cold start: reset, the bias and DCO wait, the amplitude search (against a
swing detector that reads high from the tail code that ``benches/amplitude.py`` found), the band
search, the divider and PFD restart, acquisition, ratio learning, lock and gain calibration, all
in the RTL. ``model/bench.py`` makes the runs below and prints their figures with the prefix
``model.``.

- **Lock sweep.** 48 cold starts of 35 µs: 16 start phases (the fraction of a DCO cycle already
  run at each divider release, 0 to 15/16) in the bands that the search picks at -40, 27 and
  125 °C. ``lock_time_us`` is the worst time from power-up to the lock flag that then stays high.
  A run that never locks makes it 35 µs, and ``lock_failures`` counts such runs.
- **Ramp.** A cold start at -40 °C with the latest-locking start phase of the sweep at -40 °C,
  so the ramp starts from the ratio R that this cold start learned. The temperature then rises
  to 125 °C in 1 ms from 40 µs. ``ramp_peak_error_ps`` is the largest phase error at the detector
  through the ramp, ``ramp_slips`` the whole cycles that the error passed (one as soon as it passes
  half a cycle), and ``ramp_lock_held`` is 1 when the flag is high at every edge of the ramp. The
  TDC keeps the code edges of the corner's own temperature through the ramp.
- **Noise run.** A cold start at the corner's temperature with seeded noise: white and 1/f
  frequency noise of the DCO from the isf bench's white phase noise and 1/f³ corner, and white
  edge noise of the detector path from the blocks' .noise estimates. From 55 µs, 20480 edges
  of the excess time give the jitter from 10 kHz to 40 MHz (Hann window, straight line removed).
  The quantisers and the logic's arithmetic act as in every run.

``jitter_ps`` is the larger of the linear budget and the noise run. ``bandwidth_mhz`` is the
closed-loop -3 dB frequency with the gains that gain calibration writes (``Kp = 0.07/g`` in
sixty-fourths, ``Ki = Kp/64``), and ``phase_margin_deg`` the smaller margin of the reset and the
calibrated gains. The reset-gain bandwidth and the acquisition margin are printed beside them.

Quick cold start
~~~~~~~~~~~~~~~~

With ``MODEL_QUICK=1`` in the environment the bench makes one cold start at the corner's own
temperature and prints its lock time, final codes and reset-gain loop figures, each named with the
prefix ``quick_`` so that no row reads them. It fits two bands
at that temperature only, without the trapezoidal correction, and takes the tail code from reset
(8) and the TDC line at its design step (7 ps, zero between arbiters 4 and 5) instead of their
runs, so it takes a few minutes and its figures are a quick look, not the row figures.

Figures
-------

Run: ``signoff sim signoff/pll.toml model --corner typ`` (schematic blocks, model loop). The
bench stopped at the noise run on an empty SIGNOFF_SEED, which is fixed. The noise run was then
made alone with the inputs of that run (its fit, code edges, isf figures and refbuf estimate),
seed 1. Slow and fast have not been run through the bench yet.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - limit
   * - ``jitter_ps`` (linear budget, the larger)
     - 0.507
     - 1.5 (stretch 1.2)
   * - noise run, 10 kHz to 40 MHz (ps)
     - 0.274
     -
   * - ``bandwidth_mhz`` (calibrated gains, Kp = 33/64)
     - 1.45
     - 0.8 to 3.2
   * - bandwidth with the reset gains (MHz)
     - 1.73
     -
   * - ``phase_margin_deg`` (reset 74.8, calibrated 73.7)
     - 73.7
     - 45
   * - phase margin with the acquisition gains (°)
     - 65.4
     -
   * - ``lock_time_us`` (worst of 48: -40 °C, phase 8/16)
     - 23.0
     - 30
   * - ``ramp_slips``, ``ramp_lock_held``
     - 0, 1
     - 0, 1
   * - ``ramp_peak_error_ps``
     - 2.80
     - 40

Inputs of that run:

- tail code 7 from the amplitude search;
- fit residuals 1.07 LSB rms and 2.49 LSB at most, trapezoidal offset 937 ppm at 6.25 ps,
  operating band 31 at fine code 261, fine LSB 125.2 kHz, coarse step 8.52 MHz (R = 68.0 LSB);
- TDC code edges -20.3, -15.3, -9.06, -2.81, 2.19, 8.44, 14.7, 20.3, 25.9 and 32.2 ps, so a mean
  step of 5.83 ps and g = 0.134;
- white phase noise -121.3 dBc/Hz at 1 MHz with a 1/f³ corner of 4.50 MHz (-113.9 dBc/Hz in
  all at 1 MHz), and a refbuf edge jitter of 52 fs.

The budget at typical is 0.355 ps from the TDC, 0.310 ps from the fine code, 0.186 ps from the
DCO and 0.011 ps from the refbuf. The cold starts lock between 22.7 and 23.0 µs in bands 30,
30 and 29 (-40, 27 and 125 °C), with fine codes 160 to 216 after the search. Through the ramp the
fine code moves from 160 to 281 and the coarse code stays put.

CPU time
--------

One ngspice thread, typical corner, beside three to five other single-thread runs on eight
cores:

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - CPU (s)
   * - amplitude search
     - 4 DCO runs
     - about 280
   * - DCO fit
     - 8 runs of 24 ns (the last at half step)
     - 687
   * - TDC transfer
     - grid and bisection passes
     - 551 (1315 in an earlier run of the same bench)
   * - isf bench
     - its own amplitude search, kicks and .noise
     - 602
   * - refbuf noise
     - one deck
     - a few
   * - lock sweep
     - 48 cold starts of 35 µs
     - 152
   * - ramp
     - 1.045 ms
     - 101
   * - noise run
     - 260 µs
     - 71

The bench takes about 41 CPU minutes at typical, twice the 20 minutes planned. The model runs
themselves take 5.4 minutes. The block runs that the bench must repeat on its own (amplitude,
DCO, TDC, ISF) take the rest.

Limits of the model
-------------------

- The other blocks enter the budget and the noise run through the refbuf alone, from the .noise
  estimate of its own bench. The PFD, the TDC arbiters and the divider chain are clocked circuits
  with no estimate yet.
- The TDC keeps the code edges of the corner's temperature through the ramp.
- The DCO's frequency depends on the codes and the temperature only. The tail code, dco_en and
  the supply do not move it, and the swing detector is a threshold at the tail code that the
  amplitude search found.
- The PFD counts the unwrapped phase from its release. Past a whole cycle it does not slip as the
  transistor PFD would, so the ramp counts a slip as soon as the error passes half a cycle.
- The divider release lands within a few ps of the reset edge, where the tracker freezes inside
  the time step of the reset ramp. The model runs do not depend on it. A comparison with
  transistors from one start must take the first phase error from both runs.
- The three bands of the lock sweep are the bands of the target at -40, 27 and 125 °C. The DCO
  drifts by about two coarse steps over that range, so they are neighbouring bands, and the
  fine code after the search spans about 80 LSB over them.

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
  sample. The seeded noise is a multitone instead: 160 sines on a logarithmic grid from 2 kHz to
  49 MHz, each carrying the density of its bin, with phases from a seeded generator. In a free-running
  check the excess time of the model matched the sum of the same tones to 0.005 ps.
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
  32. A coarse-times-fine term, which follows the smaller swing share of the varactors, brought the
  residuals to 1.3 LSB rms and 2.6 LSB at most with the same runs.
- **Frequencies still settling.** Cycle by cycle, the frequency rose by 0.35 MHz (typical) and
  0.5 MHz (slow) through the first window after the start, and overshot by 0.3 to 0.7 MHz after
  each fine step, decaying over about 2 ns. The first runs started the windows 2.5 ns after the
  start and 1.3 ns after each step, which left residuals of 2.7 LSB rms at slow. The bias and swing
  now settle for 6 ns and each step for 1.8 ns.
- **Trapezoidal offset from unlike windows.** The first pair of runs compared code 256 after two
  steps at ``h`` with code 256 from the start at ``h/2``. The settling of the two windows differed
  by more than the offset, and the coefficient came out at 0.012 at typical and -0.004 at slow.
  The pair now compares code 0 in the first window of both runs, after the same start, and gives
  0.058 at typical (920 ppm at 6.25 ps, against 1/12 for a run held at that step).
- **Operating point at slow.** One band at slow failed its operating point at a fine line. 1 TΩ
  shunts (``rshunt``) fixed it and move no frequency that the runs can see.
- **Empty seed.** signoff sets SIGNOFF_SEED to an empty string in a corner run, and reading it as
  a number stopped the bench at its last part. An empty seed now means seed 1.
- **Phase-noise names.** The isf bench now prints the total at 1 MHz as ``pn_1mhz_dbc`` and the
  white part as ``pn_1mhz_white_dbc``. The model reads the white part and the 1/f³ corner, and
  builds the total from them.
