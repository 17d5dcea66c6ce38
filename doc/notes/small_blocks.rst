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
- Both-high is detected on Q_N rather than Q. The input capacitance of a two-input gate depends on the state of its other input, so a gate on the Q nodes slowed the second Q edge and stretched a 50 ps phase difference to 58 ps at the outputs. On Q_N the effect stays off the Q path. The output gates are x2 cells so that the load behind them moves the edges as little as possible.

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

The up and dn paths are not loaded identically. The reset OR2 takes ``up_qn`` on pin A and ``dn_qn`` on pin B, and in the loop ``up`` also drives the kit buffer that carries it to the logic. The PFD has a static offset of -0.26 to -0.40 ps over the runs below (``dn`` slightly wider at equal inputs), which the loop sees as a fixed phase offset. A dummy kit buffer on ``dn`` would balance the second cause.

Bias
----

bias sums two currents referenced to one rppd resistor each, so that its output stays flat over temperature:

- A beta multiplier gives a PTAT share. The NMOS pair has a 1:4 width ratio with 2 um fingers at 2 um length, in weak to moderate inversion, with R1 (w=1u, l=15.1u) under the wide device. A PMOS pair mirrors about 25 uA between the two branches. One finger of the diode MN1 is copied into the summing line, which gives 6.8 uA at typical.
- A Vgs/R2 share falls with temperature. A PMOS copy of the summed line feeds about 6 uA into a stack of two NMOS diodes, and a follower at three times their width and three times their current drops one Vgs from the top of the stack. R2 (w=1u, l=65u) then carries about one Vgs, 17.7 uA at typical. The stack is fed from the summed current, which is flat, so its Vgs falls about 0.45 mV/K.
- Both shares flow into one PMOS diode (``pout``), and four output PMOS of eight 8 um units each mirror it four times to the outputs.

In a by-hand operating-point run at tt and 1.2 V, the PTAT share goes from 5.1 to 6.8 to 9.9 uA at -40, 27 and 125 °C, the Vgs share from 19.7 to 17.7 to 14.9 uA, and ``itail`` reads 100.6, 99.1 and 100.4 uA.

The resistor sets the corner spread. The kit's rppd sheet resistance is 260 ohm at typical and 234 and 286 ohm at bcs and wcs, so any current of the form V/R moves by -9% and +11% with the resistor alone. The Vgs share adds the MOS corner: ss raises Vgs by about 45 mV and ff lowers it by about as much. In the slow and fast corners of the specification this offsets the resistor (ss with wcs, ff with bcs), and every corner and crossing lands within 93 to 110 uA. With the passives against the transistors the two add, and the output reaches 79 to 121 uA. No source referenced to rppd alone can hold ±10% there, because the resistor spans ±10% by itself. The consumers tolerate it. The DCO tail is set at start-up by the amplitude calibration, the CML halver swing goes as the current times its rppd load, which moves by only -13% to +9% there, and the divider and output buffer pass their bench at these four crossings (see the divider and clock buffer notes).

The kit NMOS has a high output conductance even at 2 um length (about 2.5% per 100 mV of Vds in moderate inversion). A cascode on the drain of the wide core NMOS is biased by a stacked replica of the diode and the cascode at the same current density. It keeps that drain within about 20 mV of the diode voltage over the supply range. The output moves about 3.5% between 1.14 and 1.26 V, through the output conductance of the PMOS mirrors, of the PTAT copy and of the follower. The outputs have no cascode of their own, because the receiving diode leaves too little headroom at 1.14 V.

Start-up and power-down:

- A weak long PMOS holds node ``st`` high while the NMOS diode voltage ``nb`` is low, and ``st`` opens an NMOS path from the PMOS gate line ``pb`` to ``nb``. Once ``nb`` reaches its operating level, a wider NMOS pulls ``st`` to about 10 mV and the path closes. The Vgs share needs no start-up of its own, because it is fed from the summed line, which carries the PTAT share as soon as the core runs.
- With ``en`` low, ``pb`` and ``pout`` are pulled to vdd, ``nb`` is pulled to vss, and the start-up path is opened by a series switch on ``en``, so the block draws only leakage.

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

Every output sources current into a diode-connected NMOS of the receiving block. The bench loads each one with a copy of that diode: 8 um / 0.26 um in two fingers for the DCO tail, 4 um / 0.4 um in two fingers for the CML halver and the two buffers.

Benches
-------

Every bench drives its inputs from a PWL or pulse source through 50 ohm, through a kit buffer where the signal comes from the logic. The PFD bench runs seven 10 ns cycles with the divided edge at +50 ps, +50 ps, -50 ps, +1 ps, -1 ps, +3 ns and -1 ns from the reference, and ``rst_n`` is low in the first and the last cycle. Each PFD output is loaded by an estimate of the TDC input latch (a 1 um / 2 um gate pair) and 3 fF of wire, and ``up`` also drives the kit buffer to the logic. The bias bench raises ``en`` at 200 ns and drops it at 2.2 us.

The PFD bench prints ``lead_plus_1ps_ps`` (``up`` width minus ``dn`` width at +1 ps) and ``lead_minus_1ps_ps`` (the reverse at -1 ps). ``dead_zone_ok`` is 1 when both are positive and all four pulses reach 0.9 vdd. ``offset_ps`` is half their difference. ``rst_ok`` is 1 when neither output rises above 0.1 vdd while ``rst_n`` is low, including the release of ``rst_n`` after edges that arrived during reset. Its transient runs with a 5 ps step limit. Against a 1 ps limit the figures moved by at most 0.03 ps at typical and fast (the +1 ps lead by 0.008 and 0.024 ps), and the run takes 18 s instead of 81 s.

The bias bench takes the currents at 2.19 us. ``i_min_ua`` and ``i_max_ua`` are the least and largest of the four outputs. ``settle_ns`` runs from ``en`` crossing vdd/2 to the last time any output is more than 2% from its final value. ``off_na`` is the largest output current while ``en`` has been low since power-up. ``shutdown_na`` is taken 1.7 us after ``en`` falls, where the receiving diodes are still discharging. The rows on the output current and the settling are held at -40, 27 and 125 °C and at 1.14 and 1.26 V in every corner, which takes in both crossings of supply and temperature.

Results
-------

The corners are those of ``signoff/pll.limits.toml``. All figures are from schematics with junction areas and estimated wire loads. The typ, slow and fast columns, and the crossings slow cold (ss, res and cap wcs, 1.14 V, -40 °C) and fast hot (ff, res and cap bcs, 1.14 V, 125 °C), ran through ``signoff sim`` with one thread (``--at temp=-40`` on slow, ``--at temp=125 --at vdd=1.14`` on fast). The passives against the transistors ran by hand from the slow and fast decks with the resistor and capacitor libraries swapped: ss with res and cap bcs at 1.14 V and 125 °C, and ff with res and cap wcs at 1.26 V and -40 °C. refbuf and pfd contain no kit resistor or capacitor, and their figures there are those of the slow and fast columns.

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
     - 279.8
     - 390.4
     - 198.5
     - 383.6
     - 247.3
   * - up_width_ps (+50 ps)
     - 330.2
     - 442.7
     - 248.5
     - 436.5
     - 297.7
   * - dn_width_ps (-50 ps)
     - 333.8
     - 445.9
     - 252.5
     - 438.6
     - 301.8
   * - lead_plus_50ps_ps
     - 49.7
     - 49.8
     - 49.8
     - 50.0
     - 49.7
   * - lead_plus_1ps_ps
     - 0.66
     - 0.60
     - 0.76
     - 0.70
     - 0.71
   * - lead_minus_1ps_ps
     - 1.36
     - 1.40
     - 1.28
     - 1.33
     - 1.32
   * - offset_ps
     - -0.35
     - -0.40
     - -0.26
     - -0.32
     - -0.30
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
     - 31.7
     - 28.0
     - 36.1
     - 27.9
     - 30.6

.. list-table:: bias (the four outputs agree within 0.7 uA, range shown)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - slow cold
     - fast hot
     - ss, bcs, 125 °C
     - ff, wcs, -40 °C
   * - output (uA)
     - 98.6 to 99.1
     - 93.1 to 93.8
     - 105.9 to 106.3
     - 95.5 to 96.1
     - 104.7 to 105.3
     - 120.4 to 121.4
     - 83.8 to 84.1
   * - settle_ns
     - 149
     - 154
     - 136
     - 197
     - 121
     - 134
     - 160
   * - power_uw
     - 589
     - 551
     - 649
     - 517
     - 642
     - 715
     - 512

Over -40, 27 and 125 °C and 1.14 and 1.26 V at each corner (the rows' own grid), the outputs stay within 96.8 to 102.2 uA at typ, 93.1 to 99.4 uA at slow and 101.5 to 109.2 uA at fast, and every run settles within 198 ns. Two more runs by hand with the passives against the transistors at the other end of the temperature range gave 119.9 to 120.7 uA (ss, bcs, 1.14 V, -40 °C) and 79.3 to 79.7 uA (ff, wcs, 1.14 V, 125 °C), settling in 166 and 138 ns.

CPU time of one run on one thread, on the shared machine: refbuf 11 to 14 s, pfd 18 to 22 s, bias 1 to 3 s. The bias rows add six runs a corner, so the bias bench takes about 8 s a corner in all.

Failures and fixes
------------------

- The first bias was a beta multiplier alone. Its output followed nVT ln(K)/R and gave 64 uA at ss, 1.14 V, -40 °C and 170 uA at ff, 1.14 V, 125 °C (64 to 170 uA over every run). Starved of current at the slow cold crossing, the DCO tail went to triode and the output buffer stopped. Fix: a Vgs/R2 share summed with the PTAT share, which holds 93 to 110 uA over the corners and both crossings.
- With the PFD outputs loaded by the OR2 and AND2 start and stop gates of the first TDC, a 50 ps input came out as about 53 ps. The TDC now takes ``up`` and ``dn`` through identical latches, and with that load the PFD passes 50 ps as 49.7 to 51.1 ps.

Open points
-----------

- No mismatch run has been made on any of the three blocks. The PFD offset and the match between the bias outputs are nominal figures.
- The refbuf jitter is a static ``.noise`` estimate. No transient noise run was made.
- The PFD overlap at typical is 280 ps, above the 150 to 250 ps target.
- The bias output noise, which the DCO tail turns into phase noise, has not been estimated.
- The TDC latch input in the PFD bench is an estimate until the line is settled.

Crossings
~~~~~~~~~

The refbuf, pfd, divider and swing_det benches were run once at slow and −40 °C and at fast,
125 °C and 1.14 V (``signoff sim ... --at temp=-40`` and ``--at temp=125 --at vdd=1.14``, the
same runs as ``make crossings``). Every row of those benches holds at both: refbuf power
27.8 and 57.0 µW, PFD reset pulse 384 and 247 ps, divider restart 8 cycles and ratio 10.00 ns
with 2.8 and 3.8 GHz inputs divided correctly, clk_out duty 48.98% and 50.38%, and a detector
threshold of 0.730 and 0.749 of the headroom. The bias bench covers −40 to 125 °C and both
supplies at every corner in its own rows.

