Closed loop on transistors
--------------------------

The loop bench (``benches/loop.py``) joins every analog block as transistors in ``pll_analog`` and runs the controller RTL in XSPICE through d_cosim, compiled by Icarus for each run. Logic outputs reach the blocks through ``sg13g2_buf_1`` cells. The bench makes three runs at each corner, all from the same deck:

#. A preset run with the loop open, fine code 128 up to the second clk_ctl edge and 384 after it. The two DCO frequencies give the fine code for 3.2 GHz at this corner (linear between the two codes, about 0.5 LSB from the curve). If that code falls outside 64 to 448, the coarse code is moved and the run repeated, at most three times.
#. An align run with the loop open at the preset, which gives the time of the first divided edge after the divider and PFD release.
#. The step run, with the loop closed, the reference rising edges moved so that they lead the first divided edge by 17.5 ps (5 half-steps of the 7 ps typical TDC step), and the lock window register set to 16.

The step run is the align run up to its first word, so the phase step is exactly the one asked for. The falling reference edges are not moved, so clk_ctl, the release and the TDC clear keep their times. The reference starts 2 ns into each run, the first clk_ctl edge comes at 7 ns and the first divided edge near 12 ns, by which time the DCO has settled from its start-up kick (it settles in about 6 ns).

Each run starts from its own operating point. The bias, DCO and TDC enables are tied high by sources, and the controller's enable outputs are only watched: the bench stops with an error if one of them falls after the first 0.5 ns. The d_cosim wrapper drives the preset codes until the first clk_ctl edge (parameter ``HoldPresets``), so the codes are the locked ones from the start.

The count of DCO cycles in a reference cycle is the divided period over the DCO period that starts at its edge, as in the behavioural deck. It reads 33 only if the divider passes a whole extra DCO cycle, and the divider's own delay does not move it.

Failures and fixes
~~~~~~~~~~~~~~~~~~

- The first step runs overshot at typ and fast (phase error 17.3 to -109 ps at typ and 17.4 to -251 ps at fast over ten cycles) and counted 33 in one cycle at fast. The DCO was drifting up by 12 MHz at typ and 33 MHz at fast during the run, with its swing falling from 1.14 to 0.93 V. The runs were started with uic from the node voltages of a separate operating point. In a DCO and bias run started the same way, the bias line ``pb`` sat near 0 V at the first time step (0.66 V in the operating point, with an 8 A spike of supply current), so the listed voltages did not hold for every device. The beta multiplier then took some 200 ns to recover, while the tail current and the CML currents moved, so the DCO frequency and the divider's delay drifted. The same DCO and bias run from its own operating point settled in 6 ns. Each run now starts from its own operating point.
- In that solution the XSPICE bridges have no level, so the enables are tied high by sources. A dac_bridge also starts every output at 0 for its first 50 to 100 ps even when the logic drives 1 (seen in a run of the logic alone), which would pull the bias enable low at the start of every run.
- The 33 at fast came from counting DCO edges between divided edges, which also counts the change of the divider's delay while its bias settled (22 ps in one cycle). The count is now taken as the divided period over the DCO period, as above.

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

The whole loop with the TDC line, from the ``signoff sim`` runs of this release, each run on one thread beside two to four other single-thread runs on eight cores:

.. list-table::
   :header-rows: 1

   * - corner
     - preset and align runs
     - step run
     - CPU per simulated reference cycle
   * - typ
     - 42 ns, 575 s
     - 234 ns, 3520 s
     - 150 s
   * - slow (two preset runs)
     - 70 ns, 735 s
     - 114 ns, 1327 s
     - 116 s
   * - fast
     - 42 ns, 594 s
     - 114 ns, 1751 s
     - 154 s

One reference cycle of the whole loop on transistors costs 115 to 161 s of CPU (161 s at fast in a clean-clone CI run), about 30 times the architecture's estimate. The time step, not the step limit of 50 points a DCO cycle, sets the cost: the solver takes about 2.3 ps steps, because the rail-to-rail edges of the output buffer at 3.2 GHz and of the halvers need them. Removing the 63 static coarse-line buffers would save about 30%, but they are part of the design, so they stay.

A 64-cycle step run would take about three hours a corner. The step run is therefore cut, and the cut is listed in ``signoff/pending``:

* at typical, 22 cycles after the release, which lets the 16-cycle lock window fill and the flag stay up for the rest of the run;
* at slow and fast, 10 cycles, which give the count and the sign of the first corrections.

The loop runs at the ngspice default reltol of 1e-3. At 1e-4 it costs twice as much. The tolerance shifts the simulated DCO frequency by about 750 ppm, but every run of the bench uses the same tolerance, so the preset found in the preset run holds in the step run.
