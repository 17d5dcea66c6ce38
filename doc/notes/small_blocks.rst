Reference buffer, PFD and bias
==============================

These three blocks sit around the loop rather than in it. The reference buffer squares up the pad clock for the PFD and the logic, the PFD turns the phase error into the start and stop edges of the TDC, and the bias feeds the DCO tail, the CML divider and the two CML-to-CMOS buffers. Each block is a hand-written subcircuit in ``circuits/`` with its own bench in ``benches/``.

Reference buffer
----------------

refbuf is a chain of static inverters. A wide input inverter takes the 100 MHz CMOS clock from the pad and drives two branches. One inverter gives ``ref`` to the PFD, and two smaller inverters give ``clk_ctl``, which is ``ref`` inverted. Because the pad clock has a 50% duty cycle, ``clk_ctl`` rises 5 ns after ``ref`` and the logic captures the TDC word half a period after the PFD has fired. The ``clk_ctl`` branch hangs off the first stage so that the logic's clock tree load never slows the ``ref`` edge.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V core supply
   * - ref_in
     - in
     - CMOS reference from the pad
   * - ref
     - out
     - PFD reference input (one kit flip-flop clock pin)
   * - clk_ctl
     - out
     - ``ref`` inverted, clocks the logic and fires the TDC clear

The sizes are set by noise rather than by speed. The pad edge is slow (0.5 ns), so the input inverter converts its own voltage noise into timing jitter with a poor slope. We made the input stage 48 um / 24 um (PMOS / NMOS) and the ``ref`` driver 24 um / 12 um, all at minimum length and split into 4 um fingers. Wider single fingers shift the switching point of the kit model by about 100 mV, so every wide device is fingered. The whole buffer takes under 60 uW.

Added jitter is estimated from ``.noise``, because ngspice has no periodic noise analysis. The bench finds the DC input at which ``ref`` sits at vdd/2, so both stages are near their switching points. For each stage it integrates only that stage's own device noise at the stage output, from 10 kHz to 100 GHz, and divides by the slew of that node on the edge that makes ``ref`` rise. The two results are added in quadrature. The static gain of a stage is larger than its gain during an edge, so the figure errs high. The source resistor of the bench is noiseless, so the figure does not include the pad's own noise.

Phase-frequency detector
------------------------

pfd uses two kit flip-flops (``sg13g2_dfrbp_1``) with D tied high through ``sg13g2_tiehi``. ``ref`` clocks the ``up`` flip-flop and ``div`` clocks the ``dn`` flip-flop. When both Q outputs are high, an OR2 of the two Q_N outputs goes low, passes one ``sg13g2_dlygate4sd1_1``, and is ANDed with ``rst_n`` into the common ``clear_n``. ``clear_n`` resets both flip-flops and also gates the two outputs through AND2 cells.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V core supply
   * - ref, div
     - in
     - reference from refbuf and divided clock from the last TSPC stage
   * - rst_n
     - in
     - low holds both flip-flops reset and both outputs low (from the logic through a kit buffer)
   * - up, dn
     - out
     - ``up`` rises on ``ref``, ``dn`` rises on ``div``, both fall together after the overlap

Two choices differ from the textbook PFD:

- The kit flip-flop takes about 290 ps at typical from RESET_B to Q, because the reset travels through the master latch and the pass gate while the clock is high. Taking the outputs straight from Q gave an overlap of about 380 ps at typical with no delay cell at all. The output AND2 cells cut the pulses as soon as ``clear_n`` falls, and the flip-flops finish their reset behind them. ``clear_n`` is released only after both Q_N outputs have risen, so a flip-flop is never released half reset.
- Both-high is detected on Q_N rather than Q. The input capacitance of a two-input gate depends on the state of its other input, so a gate on the Q nodes slowed the second Q edge and stretched a 50 ps phase difference to 58 ps at the outputs. On Q_N the effect stays off the Q path. The remaining stretch (about 3 ps at 50 ps) comes from the TDC start and stop gates in the bench, which is why the output gates are x2 cells.

The overlap is 278 ps at typical, which is above the 150 to 250 ps we aimed for. We tried the shorter kit delays in place of the delay cell:

.. list-table::
   :header-rows: 1

   * - reset delay
     - overlap at typ (ps)
     - overlap at fast (ps)
   * - sg13g2_dlygate4sd1_1
     - 278
     - 197
   * - two sg13g2_buf_1
     - 263
     - 187
   * - one sg13g2_buf_1
     - 208
     - 147

One buffer misses the 150 ps floor at the fast corner, and two buffers gain only 15 ps, so we kept the delay cell. The TDC arbiters latch their result, and a longer stop pulse costs nothing in the loop.

The up and dn paths are not loaded identically, since the reset OR2 and both TDC gates take ``up`` on pin A and ``dn`` on pin B. The PFD has a static offset of 0.26 to 0.64 ps over the runs below, which the loop sees as a fixed phase offset.

Bias
----

bias is a beta multiplier referenced to one rppd resistor. The NMOS pair has a 1:4 width ratio with 2 um fingers at 2 um length, both in weak to moderate inversion, and the resistor (w=1u, l=15.1u) sits under the wide device. A PMOS pair mirrors 25 uA between the two branches, and four output PMOS of eight 8 um units each give 100 uA at typical. The current follows nVT ln(K)/R, so it is close to constant gm. A CML stage with rppd loads then keeps its gain over process and temperature, while the current itself moves with temperature and with the rppd corner.

The kit NMOS has a high output conductance even at 2 um length (about 2.5% per 100 mV of Vds in moderate inversion). Without a cascode the drain of the wide NMOS followed vdd and the output moved about 5.5% over the ±5% supply range. A cascode on that drain is biased by a stacked replica of the NMOS diode and the cascode at the same current density. It keeps the drain within about 20 mV of the diode voltage, and the drain moves by 10 mV over the supply range. The output now moves 2.3% over the supply range, mostly through the PMOS output conductance. The outputs have no cascode of their own, because the receiving diode sits near 0.85 V in the fast hot crossing and leaves only about 0.3 V for the PMOS.

Start-up and power-down:

- A weak long PMOS holds node ``st`` high while the NMOS diode voltage ``nb`` is low, and ``st`` opens an NMOS path from the PMOS gate line ``pb`` to ``nb``. Once ``nb`` reaches its operating level, a wider NMOS pulls ``st`` to about 10 mV and the path closes.
- With ``en`` low, ``pb`` is pulled to vdd, ``nb`` is pulled to vss, and the start-up path is opened by a series switch on ``en``, so the block draws only leakage.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V core supply
   * - en
     - in
     - high turns the block on (from the logic through a kit buffer)
   * - itail
     - out
     - 100 uA into the DCO tail mirror
   * - icml
     - out
     - 100 uA into the CML divide-by-2
   * - ibuf_div
     - out
     - 100 uA into the CML-to-CMOS buffer before the halvers
   * - ibuf_out
     - out
     - 100 uA into the CML-to-CMOS output buffer

Every output sources current into a diode-connected NMOS of the receiving block. The bench loads each one with w=2u l=0.5u, which is our estimate of that mirror input.

Benches
-------

Every bench drives its inputs from a PWL or pulse source through 50 ohm, through a kit buffer where the signal comes from the logic. The PFD bench runs seven 10 ns cycles with the divided edge at +50 ps, +50 ps, -50 ps, +1 ps, -1 ps, +3 ns and -1 ns from the reference, and ``rst_n`` is low in the first and the last cycle. Its outputs are loaded by a kit OR2 and AND2 (the TDC start and stop gates) and 3 fF of wire. The bias bench raises ``en`` at 200 ns and drops it at 2.2 us.

The PFD bench prints ``lead_plus_1ps_ps`` (``up`` width minus ``dn`` width at +1 ps) and ``lead_minus_1ps_ps`` (the reverse at -1 ps). ``dead_zone_ok`` is 1 when both are positive and all four pulses reach 0.9 vdd. ``offset_ps`` is half their difference. ``rst_ok`` is 1 when neither output rises above 0.1 vdd while ``rst_n`` is low, including the release of ``rst_n`` after edges that arrived during reset.

The bias bench takes the currents at 2.19 us. ``settle_ns`` runs from ``en`` crossing vdd/2 to the last time any output is more than 2% from its final value. ``off_na`` is the largest output current while ``en`` has been low since power-up. ``shutdown_na`` is taken 1.7 us after ``en`` falls, where the receiving diodes are still discharging.

Results
-------

The corners are those of ``signoff/pll.limits.toml``. The two crossings were run outside CI from hand-made run folders built from the signoff decks: slow cold is ss, res and cap wcs, 1.14 V, -40 °C, and fast hot is ff, res and cap bcs, 1.14 V, 125 °C. All figures are from schematics with junction areas and estimated wire loads.

.. list-table:: refbuf
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - slow cold
     - fast hot
   * - ref_delay_ps
     - 83.2
     - 102.0
     - 68.2
     - 128.1
     - 71.8
   * - skew_ps
     - 70.5
     - 100.4
     - 47.8
     - 93.7
     - 59.5
   * - duty_ref_pct
     - 49.99
     - 50.03
     - 49.93
     - 50.03
     - 49.91
   * - power_uw
     - 39.6
     - 32.6
     - 54.4
     - 27.8
     - 57.0
   * - jitter_fs (estimate)
     - 52.2
     - 71.9
     - 39.6
     - 50.7
     - 63.1

.. list-table:: pfd
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - slow cold
     - fast hot
   * - reset_pulse_ps
     - 277.7
     - 390.6
     - 196.9
     - 384.3
     - 245.2
   * - up_width_ps (+50 ps)
     - 330.6
     - 443.4
     - 248.6
     - 436.8
     - 298.1
   * - dn_width_ps (-50 ps)
     - 333.4
     - 445.6
     - 251.9
     - 438.2
     - 301.1
   * - lead_plus_50ps_ps
     - 52.9
     - 52.9
     - 51.8
     - 52.5
     - 52.9
   * - lead_plus_1ps_ps
     - 1.38
     - 1.41
     - 1.39
     - 1.21
     - 1.66
   * - lead_minus_1ps_ps
     - 0.58
     - 0.56
     - 0.59
     - 0.69
     - 0.38
   * - dead_zone_ok
     - 1
     - 1
     - 1
     - 1
     - 1
   * - rst_ok
     - 1
     - 1
     - 1
     - 1
     - 1
   * - power_uw
     - 31.1
     - 27.5
     - 35.4
     - 27.3
     - 30.0

.. list-table:: bias (the four outputs agree to the printed digits)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - slow cold
     - fast hot
   * - itail_ua
     - 100.2
     - 124.6
     - 88.6
     - 64.0
     - 169.8
   * - settle_ns
     - 264
     - 319
     - 208
     - 289
     - 256
   * - off_na
     - 0.18
     - 10.7
     - 0.13
     - 0.007
     - 47.9
   * - power_uw
     - 559
     - 661
     - 520
     - 340
     - 900

We also ran the bias bench with the passives against the transistors. With ss devices, bcs resistors, 1.14 V and 125 °C the outputs gave 158.6 uA and settled in 300 ns. With ff devices, wcs resistors, 1.26 V and -40 °C they gave 66.2 uA and settled in 214 ns.

The output current spreads from 88.6 to 124.6 uA over the three corners and from 64 to 170 uA over every run above. Temperature accounts for most of it (75 to 147 uA from -40 to 125 °C at tt and 1.2 V), and the rppd corner adds -13% at wcs and +17% at bcs. The MOS corner alone moves it by less than 1%. Each receiving block must work over 0.64 to 1.7 times its nominal current, and the loop calibrates its own gain.

Open points
-----------

- No mismatch run has been made on any of the three blocks. The PFD offset and the match between the bias outputs are nominal figures.
- The refbuf jitter is a static ``.noise`` estimate. No transient noise run was made.
- The PFD overlap at typical is 278 ps, above the 150 to 250 ps target.
- Single-thread run time for each corner is about 16 s for refbuf, 85 s for pfd and 2 s for bias.
