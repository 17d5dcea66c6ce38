Closed loop on transistors
--------------------------

The loop bench (``benches/loop.py``) joins every analog block as transistors in ``pll_analog`` and runs the whole controller RTL (``pll_ctrl``) in XSPICE through d_cosim, compiled by Icarus for each run. Logic outputs reach the blocks through ``sg13g2_buf_1`` cells. Each corner makes these runs, in the order of the sequencer where it has one:

#. A mismatch-free TDC sample (``tdc_transfer.sample``) for this corner's step and code edges, in a side process.
#. Two DCO runs at fine codes 128 and 384 with the tail at code 15, which give the band for 3.2 GHz (moved and repeated at most three times if the code falls outside 64 to 448).
#. The amplitude search at that band (``benches/amplitude.py``), as the sequencer makes it, which gives the tail code.
#. Two DCO runs at the searched tail code, which give the fine code for 3.2 GHz and the fine LSB.
#. An align run of the whole loop with the loop open at that fine code, to 13.5 ns. It gives the DCO frequency in the loop, which the time step of the whole loop lowers by about 0.13% against the DCO runs, and the time of the first divided edge after the divider and PFD release.
#. The step run with the loop closed (only with ``LOOP_STEP_RUN=1``, which ``make loop`` sets), the fine preset corrected by the align run's frequency, and the reference edges moved so that they lead the first divided edge by nine TDC half-steps, outside the lock band of five. The lock window register is 8.
#. The settling run (``model/settling.py``), in a side process beside the step run: the DCO and dividers behavioural and fitted to the align run's frequency and the DCO runs' LSB, the refbuf, PFD and TDC line as transistors, and the controller in d_cosim, from twelve half-steps and four fine LSBs off until the lock flag has been high for 64 cycles (lock window 16).
#. With the step run, the model's step run (``model/agreement.py``) from the same state, whose phase error cycle by cycle is compared with the transistor run's: ``loop.model_error_pct`` is the rms difference over the run as a share of the first phase error.

The step run is the align run up to its first word, so the phase step is the one asked for. The falling reference edges are not moved, so clk_ctl, the release and the TDC clear keep their times. The reference starts 2 ns into each run, the first clk_ctl edge comes at 7 ns and the first divided edge near 12 ns. Each run starts from its own operating point, with the bias, DCO and TDC enables tied high by sources and the controller's own enables only watched. Every transistor run keeps KLU and saves only the vectors it reads.

In CI the bench makes every run but the step run and the model's step run, and prints ``loop.settle_locked`` at every corner. The step run's rows (lock_transistors_typ, lock_count, lock_correction_sign, power and model_agreement) are listed in ``signoff/pending`` with the hand runs below.

Cost of the whole loop
~~~~~~~~~~~~~~~~~~~~~~

One simulated nanosecond of the whole loop costs about 32 CPU s open (the align run) and about 50 CPU s closed (the step run), against about 15 s in the first loop. A 12-cycle step run at typ is then close to two hours of one thread, and CI cannot hold it. Short runs of the first 2 ns of the align deck (run ``stepx``, typ, eight to twelve other runs on the machine) place the cost:

.. list-table::
   :header-rows: 1

   * - deck, first 2 ns
     - time points
     - CPU s
   * - whole align deck
     - 1730
     - 67.5
   * - TDC disabled
     - 1777
     - 70.5
   * - every logic input tied
     - 1725
     - 185 (machine loaded)
   * - no dac_bridge outputs, d_cosim kept
     - 1139
     - 42.9
   * - no d_cosim and no bridges
     - 1139
     - 34.0
   * - no d_cosim, no TDC line
     - 1146
     - 35.1
   * - no d_cosim, no refbuf
     - 1154
     - 52.0 (machine loaded)
   * - dac_bridge edges of 10 ps instead of 50 ps
     - 1702
     - 66.4
   * - 30 dac_bridge outputs instead of 113
     - 1690
     - 76.2

The dac_bridge outputs alone add half the time points, whatever their number or edge, and d_cosim adds about a quarter to the cost of each point. Without them the loop still takes about 570 points a nanosecond (1.75 ps), against 218 in a DCO run with its dividers, buffer and bias (4.6 ps); the swing detector and the first time step do not change that (DCO runs with and without them, 2913 and 2941 points in 13.2 ns). We have not found a way round the bridge cost that keeps the controller's outputs on the blocks, so the step run stays outside CI.

Failures and fixes
~~~~~~~~~~~~~~~~~~

- The DCO runs of the bench stalled in their operating point at fast (band 47, -40 °C) with KLU, as the model bench's did at typ at -40 °C (band 31). The short DCO runs (``benches/dco_runs.py``) now use the default solver.
- The first settling run at typ (run ``pieces``, a hand fit) locked at cycle 20 and held, but its phase error from edge crossings at the PFD pins settled near -30 ps with the lock flag high, about five TDC steps from the TDC's own zero. The behavioural divider's output edge sets where its crossing falls against the transistor PFD's threshold, so this offset belongs to the settling deck's divider, not to the loop. The settling row reads the lock flag, which this does not move.
- In earlier loops the runs were started with uic from a separate operating point, which kicked the bias line to near 0 V and drifted the DCO by 10 to 30 MHz over 100 ns. Each run starts from its own operating point, with the enables tied high by sources, because a dac_bridge starts every output at 0 for its first 50 to 100 ps.

Step run at typical, by hand
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One run of the whole bench at typ with the step run (``signoff sim signoff/pll.toml loop --corner typ``, run ``loop_typ1``, 13 cycles, lock window 8, schematic), made before the step run left CI:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - TDC step from the bench's sample, zero
     - 5.80 ps, 1.88 ps
   * - band at tail code 15, tail code from the amplitude search
     - 30, 6
   * - fine code for 3.2 GHz in the DCO runs, in the loop
     - 174.4, 207.3 (the loop runs 0.13% slower at the same code)
   * - first word, phase error at the PFD pins
     - +9 half-steps, 17.7 ps
   * - phase error by cycle (ps)
     - 17.7 16.4 11.8 4.6 −1.5 −4.4 −6.2 −7.9 −8.9 −9.0 −8.9 −8.8 −8.8 −8.8
   * - word by cycle (half-steps)
     - 9 7 7 3 1 1 1 −1 −1 −1 −1 −1 −1 −1
   * - DCO cycles in each of the first ten reference cycles
     - 32
   * - first corrections reduce the phase error
     - 1
   * - lock flag
     - rises at 127.2 ns (eleventh cycle after the first divided edge) and holds to the end
   * - total power of the analog blocks, last four cycles
     - 10.49 mW
   * - settling run
     - locked 0.205 µs after the release and held 64 cycles
   * - CPU (s): TDC sample, amplitude search, DCO runs, align run, step run, settling run
     - 627, 70, 77, 486, 7010 (144 ns, 48.7 s a nanosecond), 610, beside seven to eleven other runs on eight cores

The word is the TDC's reading and the phase error is taken from edge crossings at vdd/2 on the PFD's input nets, so the two differ by the PFD's own offset (about 8 ps here, from the different edges of the buffered reference and the divided clock). By the end the word is −1, the smallest negative reading, and the phase error −8.8 ps in edge crossings; the integral path then moves the fine code only in its fraction bits within the run. With the 12 cycles that the bench now runs at typ, the run ends 7 ns after the lock flag rises.

The model's step run from the same state (``model/agreement.py``, TDC edges from the bench's sample) starts at the same 17.7 ps but settles at +1.5 to +2.4 ps, the TDC zero of the tdc bench, while the transistor loop settles at −8.8 ps. The bench gives an rms difference of 43.3% of the step (``loop.model_error_pct``), against the 20% of the model_agreement row. The tdc bench drives the PFD from its own sources, and in the loop the PFD sees the refbuf's and the last halver's edges, which move its decision point by about 10 ps against the vdd/2 crossings from which both errors are taken. The model takes its TDC zero from the tdc bench, so it cannot see this offset.

Fix: the PFD's skew against its pins (the delay of ``dn`` after the divided edge less that of ``up`` after the reference edge, ``loop_measure.pfd_skew``) is now measured twice, in the tdc bench's sample, whose two input paths are identical, and at the first edge pair of the loop's own align run, which is open loop and precedes the step run. The model's code edges move by the first less the second. In the runs of this release the skew was:

.. list-table::
   :header-rows: 1

   * - corner, run folder
     - skew in the align run (ps)
     - skew in the tdc sample (ps)
     - model code edges moved by (ps)
   * - typ, ``loop_typ2``
     - 9.94
     - 0.28
     - −9.66
   * - slow, ``loop3_slow``
     - 14.99
     - 0.29
     - −14.71
   * - fast, ``loop3_fast``
     - 5.98
     - 0.21
     - −5.77

At typ the shift accounts for 9.7 of the 10.6 ps between the two settled levels of ``loop_typ1``. The step run that gives ``loop.model_error_pct`` with the shift (``loop_typ2``) was stopped by signoff at 87 of 144 ns, because the bench's 60-minute time-out applied to ``make loop`` as well (the first hand run had been made before that time-out was set). ``make loop`` now runs from a configuration that includes the project's and sets patience 4, and the same tree was run again that way (``LOOP_STEP_RUN=1``, run ``loop_typ3`` on the tree of commit 2ff7a03, 13 cycles, schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - PFD skew shift of the model's code edges (this run's own TDC sample)
     - −9.79 ps
   * - phase error by cycle, transistors (ps)
     - 17.8 16.4 11.6 4.0 −2.0 −4.9 −6.9 −9.1 −10.5 −10.8 −10.7 −10.7 −10.6
   * - phase error by cycle, model from the same state (ps)
     - 17.8 16.7 10.9 2.5 −3.1 −5.9 −7.7 −9.5 −10.4 −10.2 −10.0 −9.7 −9.1
   * - word by cycle (half-steps)
     - 9 7 7 3 1 1 1 −1 −1 −1 −1 −1 −1
   * - ``loop.model_error_pct``
     - 4.89% (row: at most 20%)
   * - DCO cycles in each of the first ten reference cycles, first corrections reduce the error
     - 32, 1
   * - lock flag
     - rises at 127.2 ns and holds to the end
   * - total power of the analog blocks, last four cycles
     - 10.49 mW
   * - settling run
     - locked 0.205 µs after the release
   * - CPU (s): TDC sample, amplitude search, DCO runs, align run, step run, settling run
     - 507, 71, 77, 361, 3621 (270 a cycle), 476, beside the clean-clone CI run's first minutes and two other runs

Every row of the step run is met at typ in this hand run, model_agreement with 4.89% against 20%. The model now settles within 1.5 ps of the transistors; what remains is the last cycles' drift of the model towards the TDC's zero, about 1 ps a cycle, where the transistor loop holds. The step-run rows stay on the pending list because CI does not run the step run. The lock transient plot (``doc/lock_transient.png``, ``make plots`` with this run folder) shows both runs.


Settling runs and CPU without the step run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner, run folder
     - settle_locked, lock after the release
     - CPU (s): TDC sample, amplitude, DCO runs, align, settling
     - wall
   * - typ, ``loop_typ1``
     - 1, 0.205 µs
     - 627, 70, 77, 486, 610
     - (with the step run)
   * - fast, ``loopci_fast``
     - 1, 0.215 µs (86 cycles)
     - 654, 111, 104, 409, 705
     - 27 min
   * - slow, ``loop3_slow`` (this release)
     - 1, 0.225 µs (87 cycles)
     - 591, 73, 81, 546, 623
     - 22 min
   * - fast, ``loop3_fast`` (this release)
     - 1, 0.215 µs (86 cycles)
     - 635, 77, 87, 431, 649
     - 21 min

Both ran beside five to eleven other single-thread runs on eight cores.

Step runs on the drawn TDC line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the TDC line drawn, ``make loop CORNER=C`` was run at every corner on the extraction
(on the tree of commit d2895a9 before the fix below,
three runs side by side beside CI and other runs on eight cores, schematic for every other block).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - settle_locked, lock after the release (µs)
     - 1, 0.205
     - 1, 0.225
     - 1, 0.195
   * - DCO cycles in each of the first ten reference cycles
     - 32
     - 32
     - 32
   * - lock flag (``locked``), lock time
     - 1, 127.2 ns, held
     -
     -
   * - power (mW)
     - 10.47
     -
     -
   * - line step, zero, PFD skew shift (ps)
     - 5.31, −9.69, −9.75
     - 7.50, −15.94, −14.80
     - 4.17, −6.56, −5.85
   * - phase error, first and last cycle (ps)
     - 15.6, −24.9
     - 24.9, −45.8
     - 10.3, −12.7
   * - first fine code move
     - +42
     - +43
     - +10
   * - bench's cycles_sign_ok and model_error_pct, errors from zero input
     - 0, 5.60%
     - 0, 26.04%
     - 0, 2.25%
   * - the same from the lock point, recomputed from the printed cycle errors
     - 1, 2.51%
     - 1, 11.63%
     - 1, 1.11%
   * - CPU (s): step run, a reference cycle
     - 6436, 480
     - 6288, 552
     - 4534, 398

The bench referred the start and the sign check to zero phase error. The loop settles where the
word crosses zero, at the line's zero moved by the PFD skew shift (the lock point, −19.4, −30.7
and −12.4 ps). On the schematic the zero sat near +2 ps and the difference was the shift alone,
but the drawn line's zero lies 6.6 to 15.9 ps lower (TDC line layout), so every run started 11
to 15 half-steps from its lock point, with its first word saturated at +11, and ended inside
or near the lock band with a smaller error than its start but on the other side of zero input.
The bench's sign check, which asks for the last error to be smaller than the first, read those as
wrong, and its agreement divided by the error from zero input, not the step. The fix (after
commit d2895a9): the step run starts ``START_HALF_STEPS`` from the lock point, and the sign check,
the agreement's step and ``start_half_steps`` are taken from it (``loop.lock_point_ps``). In
every run the first fine move has the sign of the error and the loop crosses to the lock point
within three cycles.

At slow the transistor loop is still moving at the end of the run, 15 ps below the lock point
with the fine code held at 392 for four cycles and the words at −3, and the model follows it to
within 11.6% of the step.
