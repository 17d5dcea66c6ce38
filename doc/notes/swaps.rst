Block swaps in the behavioural loop
-----------------------------------

This record is of the first loop. The swap bench still drives the first-stage controller and the sign-magnitude TDC line with its ``lead`` port, so it fails on this release's ``tdc_line``, and it has not been brought up to date (listed in ``signoff/pending``). The figures below are those of the first loop.


The behavioural loop (``benches/loop_behavioural.sp``) was brought to transistors one block at a time, with the loop kept closed after each swap. ``benches/loop_swap.py`` reads the behavioural deck, replaces the instance lines of the first N blocks of the order below with their transistor subcircuits from ``circuits/``, and runs the result with the deck's own measurement block. The stand-ins stay defined in the behavioural deck only. The DCO stays behavioural in every stage, because the loop with the DCO on transistors as well is the whole transistor loop of ``benches/loop.py``.

#. refbuf
#. pfd
#. tdc_line
#. bias
#. div_chain (cml_div2, cml2cmos and tspc_div2 inside it)

Stage 0 is the behavioural deck under the typical header, with nothing swapped. A stage is run as::

    python3 benches/loop_swap.py N RUN_FOLDER

The script compiles ``pll_ctrl_cosim.vvp`` into the run folder with LockWindow = 16 and the wrapper's presets (coarse 35, integrator 240.0), copies the kit's ``.spiceinit`` and the kit cells that the swapped blocks use, and runs ngspice on one thread. It prints stage, locked, lock_time_ns, cycles_count, cycles_sign_ok, the first and tenth phase errors, the first and last words and cpu_s (from ``rusage trantime``). A figure that the deck does not print, or that rests on a failed measure, makes the script exit non-zero with a message instead of a value. So does a stage that does not hold lock or gets the count or sign wrong.

Wiring of the swapped blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before each swap the script compares the port list of the stand-in with that of the transistor block and stops on any port that has no counterpart. refbuf, pfd, tdc_line and div_chain have the ports of their stand-ins. The transistor bias has four outputs against three on beh_bias:

.. list-table::
   :header-rows: 1

   * - bias port
     - node in the swap deck
     - load
   * - itail
     - itail
     - 150 Ω tail stand-in inside beh_dco
   * - icml
     - ibias_div
     - div_chain input (stand-in resistor before stage 5)
   * - ibuf_div
     - ibias_buf (beh_bias port ibuf)
     - div_chain input (stand-in resistor before stage 5)
   * - ibuf_out
     - ibias_out
     - 1 kΩ in place of the clock output buffer, which is not in the loop

As in ``pll_analog``, every logic line that reaches a transistor block passes a kit ``sg13g2_buf_1`` (pfd_rst_n, tdc_en, bias_en and div_rst). The bias enable is tied high by a source from stage 4 on, and the controller's own bias_en is only watched. The bridge output starts at 0 for its first 50 to 100 ps, which would pull the bias enable low at the start of the run. With the enable on a source, the operating point (reached by source stepping) gives 103 µA at every bias output, so no ``.ic`` start was needed. The deck checks the lowest ibuf_out current over the run, which must stay above 50 µA (``bias_out_min_ua``).

Results
~~~~~~~

The figures are schematic, typical corner, from ``benches/loop_swap.py`` stage N, with one ngspice thread and 680 ns simulated (64 reference cycles from the first divided edge at 40 ns).

.. list-table::
   :header-rows: 1

   * - stage
     - blocks on transistors
     - locked
     - lock time (ns)
     - count
     - sign
     - CPU (s)
   * - 0
     - none
     - 1
     - 195.0
     - 32
     - 1
     - 20.0
   * - 1
     - refbuf
     - 1
     - 345.2
     - 32
     - 1
     - 29.3
   * - 2
     - refbuf, pfd
     - 1
     - 345.2
     - 32
     - 1
     - 125.5
   * - 3
     - refbuf, pfd, tdc_line
     - 1
     - 325.2
     - 32
     - 1
     - 1121
   * - 4
     - refbuf, pfd, tdc_line, bias
     - 1
     - 325.2
     - 32
     - 1
     - 1134
   * - 5
     - refbuf, pfd, tdc_line, bias, div_chain
     - 1
     - 335.2
     - 32
     - 1
     - 3845

The lock flag is registered on clk_ctl, so the lock time moves in steps of 10 ns. The TDC on transistors costs most of the time in stages 3 and 4, and the divider at 3.2 GHz most of it in stage 5, which takes 5.7 CPU s per simulated ns (222 k time points) against about 19 s for the whole transistor loop. The CPU times were taken with up to three stages and other ngspice runs sharing the machine. Two repeats of stage 0 took 21.6 and 27.7 s.

Stage 0 gives the figures of the behavioural deck (first error +17.48 ps, lock at the 16th word). From stage 1 on the first phase error is near -70 ps, because the transistor reference buffer delays ref by 88 ps (first ref crossing at 10.070 ns against 9.982 ns at the source), and its stand-in has no delay. The refbuf bench gives 83.2 ps at typical. The behavioural TDC then reads near its end of range (word -19), and the loop takes 345 ns to lock. The reference was left where the behavioural deck puts it, so that each stage shows what its blocks change.

The PFD on transistors moves the zero of the word by about 7 ps of edge error. In stage 2 the word turns from -1 to +1 between +6 and +8 ps, against 0 ps in stage 1. The transistor TDC of stage 3 reads -3 for 20 cycles (cycles 19 to 38) while the edge error moves from -22 to +8 ps, and +3 after that. This is the flat region near zero described in the TDC note, and the loop works in it as a bang-bang loop with words of ±3, inside the lock window.

In stages 1 to 4 the phase stands still after lock, at +7 to +15 ps with word +3 and fine code 240. The behavioural DCO gives exactly 3.2 GHz at code 240, so only the integrator moves, a little each cycle, until the code steps (to 241 on the last cycle of stage 1). Stage 4 gives the words and codes of stage 3 in every cycle, with edge errors within 0.2 ps, because before stage 5 the bias feeds only stand-in loads.

The divider chain on transistors gives its first divided edge at 40.147 ns, 148 ps after the stand-in's, which gives edges on the DCO crossing itself. The first phase error in stage 5 is therefore +76.9 ps (word +17), and the loop raises the fine code to 251 at first. The word stays at +3 from cycle 20 to 37 while the error falls from 25 to -2 ps, turns to -3, and the phase then stands at -4 ps with fine code 240. Lock came at 335 ns, and the ibuf_out current stayed at 102.7 µA or more.

Failures met
~~~~~~~~~~~~

No stage failed to lock and no run stopped. From stage 2 on, the operating point failed both gmin methods and was reached by source stepping.

- **Failed measure read as a failed run.** ngspice prints a line beginning with ``Error: measure`` when a measure finds no crossing, and the first version of the script stopped on any line beginning with ``Error``. A stage that did not lock would then have been reported as a simulator failure. The script now lets measure errors through and reports the deck's placeholders as missing figures.
