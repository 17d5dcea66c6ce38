Closed loop on transistors
--------------------------

The loop bench (``benches/loop.py``) joins every analog block as transistors in ``pll_analog`` and runs the controller RTL in XSPICE through d_cosim, compiled by Icarus for each run. Logic outputs reach the blocks through ``sg13g2_buf_1`` cells. The bench makes three runs at each corner, all from the same deck:

#. A preset run with the loop open, fine code 128 up to the second clk_ctl edge and 384 after it. The two DCO frequencies give the fine code for 3.2 GHz at this corner (linear between the two codes, about 0.5 LSB from the curve). If that code falls outside 64 to 448, the coarse code is moved and the run repeated, at most three times.
#. An align run with the loop open at the preset, which gives the time of the first divided edge after the divider and PFD release.
#. The step run, with the loop closed, the reference rising edges moved so that they lead the first divided edge by 17.5 ps (5 half-steps of the 7 ps typical TDC step), and the lock window register set to 16.

The step run is the align run up to its first word, so the phase step is exactly the one asked for. In the first trial at typical the first phase error came out at 17.5 ps. The falling reference edges are not moved, so clk_ctl, the release and the TDC clear keep their times.

The controller's presets reach the blocks from reset on. The d_cosim wrapper drives the preset codes and enables until the first clk_ctl edge (parameter ``HoldPresets``), so the operating point is the locked one, with the bias settled and the DCO at its preset band. Without it the bias needs 208 to 319 ns to settle (bias bench), which is 20 to 30 reference cycles of transistor time.

CPU time
~~~~~~~~

One ngspice thread, typical corner, with a resistor stand-in for the TDC (before the line was ready) and every other block as transistors:

.. list-table::
   :header-rows: 1

   * - run
     - simulated time
     - CPU time
   * - DCO assembly alone, reltol 1e-4
     - 10 ns
     - 32.6 s
   * - DCO assembly alone, reltol 1e-3
     - 10 ns
     - 15.5 s
   * - loop preset run, reltol 1e-3
     - 38 ns
     - 402 s
   * - loop align run
     - 22 ns
     - 279 s
   * - loop step run
     - 32 ns
     - 357 s

One reference cycle of the whole loop on transistors costs about 110 s of CPU, about 27 times the architecture's estimate. The time step, not the step limit of 50 points a DCO cycle, sets the cost: the solver takes about 2.3 ps steps, because the rail-to-rail edges of the output buffer at 3.2 GHz and of the halvers need them. Removing the 63 static coarse-line buffers would save about 30%, but they are part of the design, so they stay.

A 64-cycle step run would take about two hours a corner. The step run is therefore cut, and the cut is listed in ``signoff/pending``:

* at typical, 22 cycles after the release, which lets the 16-cycle lock window fill and the flag stay up for the rest of the run;
* at slow and fast, 10 cycles, which give the count and the sign of the first corrections.

The loop runs at the ngspice default reltol of 1e-3. At 1e-4 it costs twice as much. The tolerance shifts the simulated DCO frequency by about 750 ppm, but every run of the bench uses the same tolerance, so the preset found in the preset run holds in the step run.
