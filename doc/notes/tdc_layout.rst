TDC line layout
---------------

The TDC line is drawn by ``layout/tdc_line.py`` (``make layout``), a KLayout script that places
the kit's PCells and standard cells at plain coordinates. ``make layout-plot`` draws
``doc/tdc_line_layout.png`` from the GDS.

.. image:: tdc_line_layout.png
   :width: 100%

Floorplan
~~~~~~~~~

The cell is one row of columns, 421.94 um by 55.62 um (23,466 um2, signoff's ``tdc_line.area_um2``,
commit c060f58).
From the left: the entry latches, the offset pair, the head, the ten stages and the line-end
loads. Each stage is a column of three rows: the slow cell on top, the arbiter in the middle, and
the fast cell mirrored below it, so that both taps face the arbiter. The start line runs along
the top on Metal5 and the stop line along the bottom, and each link, clock and arbiter input is
drawn stage by stage in the script's top-level loop.

* The fast cell carries the slow cell's load and tail dummy as poly gates without diffusion, so
  both lines have the same wiring and differ only in the load devices. At stage 4 the mid nodes
  carry 18.64 and 18.41 fF and the line outputs 15.40 and 15.31 fF. The arbiter's ref input
  (10.35 fF) carries 0.83 fF more than its data input, because its route crosses the arbiter row,
  in every stage alike.
* Wide devices are split into fingers of the same length and total width, which LVS merges. The
  sizes are the schematic's.
* The ``up_hold`` OR gate and its balancing twin sit mirrored above and below the latches. The
  arming gates (``sg13g2_nor2_1``, ``sg13g2_tiehi`` and ``sg13g2_dlhrq_1``) sit beside the upper OR
  gate. ``dn`` reaches the NOR gate through a Metal4 riser left of every pin of the latch column,
  and one Metal4 column joins the ``arm`` tracks of both entry latches, whose clear tracks stop
  short of the offset pair's ``clr_b``. The clear one-shot, its ``sg13g2_buf_16`` and the done
  buffer form a row of kit cells under the line end, and one clear spine on Metal2 runs through
  every row.

The line has 544 devices after LVS merges the fingers, and Magic extracts 900 fingers. The
extraction holds 1961.2 fF of wiring, most of it on the supplies (vss 954.6 fF, vdd 785.3 fF),
129.9 fF on the clear and 13.6 fF on ``arm``. ``dn`` carries 12.2 fF of wiring against 6.9 fF on
``up``, because of its riser to the arming gate. The schematic lost its wire-load
estimates when the line was drawn; every bench that includes ``tdc_line`` now simulates the
extraction (capacitance only), in both configurations.

Drawn checks
~~~~~~~~~~~~

``signoff run signoff/tdc_line.toml --only drc,lvs,pex`` finds no DRC error and an LVS match
(544 devices, 6 symmetries) on commit c060f58, in about 15 s. The planted fault
``tests/faults/arbiter_swap.patch`` swaps the two inputs of the stage 4 arbiter in the script. LVS
fails on exactly ``Xst4/Xarb`` (``XMinp`` and ``XMinn``), and ``signoff run signoff/tdc_line.toml
--only faults`` passes on the redrawn script.

The extracted line
~~~~~~~~~~~~~~~~~~

The drawn wiring slows the line by only 2%. In a single conversion at zero input at slow, each
stage takes 155 ps on the extracted line against 152 ps on the schematic without wire estimates,
and the start and stop edges approach by 7.55 ps a stage on both.

The zero moved. On the schematic the start edge leaves the offset pair 44.77 ps ahead of the stop
edge; on the extraction 53.84 ps. The stop side's offset cell carries six load devices on its mid
node and a 16 um clear device, so its mid wiring runs across a wider row than the start side's
plain fast cell, about 9 ps of extra delay at slow. The stop latch's output is 2.3 ps later than
the start latch's, and the head closes 4.6 ps against 6.8 ps on the schematic. Together they put
the edge of q4 at -15.9 ps at slow in place of +2.8 ps, so the loop locks with the divided edge
about 16 ps ahead of the reference. The bins, the range in steps about the lock point and the
loop's gain are unchanged, and the model takes the extracted zero from the same bench, so we
have kept this layout. Drawing the six loads as poly without diffusion on the start side too, as
the fast cells already do, would remove the offset pair's part.

Figures from the extracted line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs are ``signoff sim signoff/pll.toml tdc --corner CORNER --samples 0 -j 1`` with the
layout key in ``signoff/pll.toml``; the schematic column is ``slow_f``
above, with wire-load estimates.

=====================  ==========  ============  ============  ============  ==============
Figure                 Limit       typ           slow          fast          slow, schematic
=====================  ==========  ============  ============  ============  ==============
widest bin (ps)        <= 15       5.63          8.13          4.38          9.38
narrowest bin (ps)     >= 2        5.00          6.88          3.75          7.50
mean step (ps)                     5.28          7.50          4.17          8.33
edge of q4, zero (ps)              -9.69         -15.94        -6.56         2.81
edge of q0 (ps)                    -30.94        -45.94        -23.44        -30.31
edge of q9 (ps)                    16.56         21.56         14.06         44.69
clear hold (ns)        >= 1        2.15          3.12          1.55          2.91
clear margin (ns)      >= 1        2.34          1.15          3.09          1.41
power (uW)                         1354          1196          1562          1211
conversions                        58            60            54            60
CPU time (s)                       1149          972           1159          848
run folder                         ext_tdc_typ   ext_tdc_slow  new_tdc_fast  slow_f
=====================  ==========  ============  ============  ============  ==============

The typ and slow runs were made before the late run's fallback below and the fast run with it.
At fast the late run stopped at its coarse tolerances with a time step too small (first in a PFD
flip-flop, ``ext_tdc_fast``), and ran through at the grid's tolerances (161 CPU s). The bench now
reruns it so and prints ``late_rerun = 1``.

Three mismatch samples at slow on the extraction (``signoff sim signoff/pll.toml tdc --corner slow
--samples 3 -j 3``, ``new_tdc_slow_s``) gave a widest bin of 8.73 to 10.65 ps, a narrowest of
2.38 to 5.43 ps and a zero of -18.6 to -9.8 ps, in 328 to 363 CPU s each.

After the arming fix
~~~~~~~~~~~~~~~~~~~~

The runs are ``signoff sim signoff/pll.toml tdc --corner CORNER --samples 0 -j 1`` on commit
1d78d2f (the arming latch of DR-23 and the late sweep), on the extraction. The last column is the
same bench on commit 60a6593 at typ, before the fix, whose late run was six lags from 1 to 6 ns.

=====================  ==========  ============  ============  ============  ==============
Figure                 Limit       typ           slow          fast          typ, 60a6593
=====================  ==========  ============  ============  ============  ==============
widest bin (ps)        <= 15       5.63          7.50          4.38          5.63
narrowest bin (ps)     >= 2        5.00          6.82          3.75          5.00
mean step (ps)                     5.14          7.27          4.03          5.28
edge of q4, zero (ps)              -23.44        -34.69        -15.94        -9.69
edge of q0 (ps)                    -44.06        -63.26        -32.19        -30.94
edge of q9 (ps)                    2.19          2.19          4.06          16.56
clear hold (ns)        >= 1        2.30          3.32          1.65          2.15
clear margin (ns)      >= 1        2.34          1.15          3.09          2.34
power (uW)                         1358          1200          1566          1354
end of the clear (ns)              7.66          8.85          6.91
PFD outputs high (ns)              0.57          0.80          0.41
late lags                          76            88            69            6
late words failing                 3             55            2             0
first lag swallowed (ns)           9.00          8.32          9.50
late sign              1           0             0             0             1
late sweep CPU (s)                 407           396           417
conversions                        127           145           117           58
CPU time (s)                       1421          1475          1490          1045
=====================  ==========  ============  ============  ============  ==============

Every late word that fails comes from a lag whose next reference edge the PFD swallowed in its
own reset (``late_seen_failures = 0`` at every corner), so it reads -9. Every other late word,
the whole 20 ps window across the end of the clear included, is a thermometer code that decodes
as +11 or m = 10. The design notes of the TDC line (failures, DR-23) give the words before and
after the fix. The late sweep adds about 360 to 380 CPU s a corner in place of the old late run
(39 s of transient at typ), above the 300 s that the bench was meant to grow by. Coarse steps of
1 ns outside the window would save about 40 s a corner.

The zero moved from -9.69 to -23.44 ps at typ, from -15.94 to -34.69 ps at slow and from -6.56
to -15.94 ps at fast, so the loop locks with the divided edge further ahead of the reference,
and the line now reads only 2 to 4 ps of positive input before it saturates. The bins and the range in steps about the zero are
unchanged. Part of the shift is the wiring of ``dn``, which carries 5.3 fF more than ``up`` for
its riser to the arming gate. We have not yet balanced it. Dummy wiring on ``up`` would bring the
zero back toward the earlier figure, and with the arming latch in place it can no longer bring
back the level-started lock point.

With the zero at -34.7 ps at slow, q0's edge lies at -63.3 ps, and a mismatch sample that moves
the zero by 20 ps more would put it below the sample grid's -85 ps, so the grid now runs from
-125 to +45 ps. ``signoff sim signoff/pll.toml tdc --corner slow --samples 2 -j 1`` with that grid
gave a widest bin of 10.67 and 9.95 ps (seeds 1 and 2), a zero of -24.95 and -30.26 ps, 27 and
33 conversions and 309 and 386 CPU s. A sample without mismatch at slow read a widest bin of
7.92 ps in 28 conversions and 324 CPU s.

The line alone
~~~~~~~~~~~~~~

The drawn line's own configuration (``signoff/tdc_line.toml``) drives the line without the PFD,
which is not drawn. Two ``sg13g2_and2_2`` gates stand for the PFD's output gates, fed through kit
buffers from 50 ohm sources with 0.1 ns edges, and a ``clear_n`` source of its own, through a kit
buffer, cuts both 0.3 ns after the later edge. The code edges are searched from restarted
conversions as in a mismatch sample (1.25 ps brackets). ``signoff run signoff/tdc_line.toml``
on commit 1d78d2f gave a widest bin of 7.76 ps at slow (270 CPU s, 28 conversions) and passed
every check.

Against the PFD-driven bench at slow (run above), the ten edges of the line alone
(``signoff sim signoff/tdc_line.toml alone --corner slow``, 254 CPU s) differ by -0.23 to
+0.62 ps, a spread of 0.85 ps about a constant of +0.25 ps, within the sample search's 1.25 ps
bracket. The zero reads -34.56 ps against -34.69 ps.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

* The model bench stopped at every corner in the first clean-clone CI run with the drawn line
  (commit d2895a9): its block-noise deck saves the line's inner nodes by their schematic names
  (``xtdc.xst4.xslow.mid``), and the flat extraction names them ``xtdc.xst4_xslow_mid``, so the
  transient wrote no vector. Fix: ``block_noise.measure`` renames the line's nodes when the
  netlist has no ``Xst0`` instance.
* The analog configuration's one row failed in the same run with "pfd has no layout yet; met on
  the schematic" (8.125 ps at slow), because its bench drives the line from the PFD, which is not
  drawn. The row is on the pending list until the bench drives the line without the PFD or the
  PFD is drawn.
* At fast the full-line run's late conversions stopped with a time step too small at the coarse
  tolerances; they now run again at the grid's (``late_rerun``).

In the clean-clone CI run on commit d2895a9 the tdc_step row's 20 samples at slow, on the
extraction, gave a widest bin of 8.73 to 12.17 ps, every one within 15 ps.
