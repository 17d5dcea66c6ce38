TDC line layout
---------------

The TDC line is drawn by ``layout/tdc_line.py`` (``make layout``), a KLayout script that places
the kit's PCells and standard cells at plain coordinates. ``make layout-plot`` draws
``doc/tdc_line_layout.png`` from the GDS.

.. image:: tdc_line_layout.png
   :width: 100%

Floorplan
~~~~~~~~~

The cell is one row of columns, 421.94 um by 54.54 um (23,013 um2, signoff's ``tdc_line.area_um2``).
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
* The up_hold buffer and its balancing twin sit mirrored above and below the latches. The clear
  one-shot, its ``sg13g2_buf_16`` and the done buffer form a row of kit cells under the line end,
  and one clear spine on Metal2 runs through every row.

The line has 512 devices after LVS merges the fingers (423 of its own and 89 inside the kit
cells), and Magic extracts 864 fingers. The extraction holds 1934.6 fF of wiring, most of it on
the supplies (vss 946 fF, vdd 781 fF) and 134 fF on the clear. The schematic lost its wire-load
estimates when the line was drawn; every bench that includes ``tdc_line`` now simulates the
extraction (capacitance only), in both configurations.

Drawn checks
~~~~~~~~~~~~

``signoff run signoff/tdc_line.toml --only drc,lvs,pex`` finds no DRC error and an LVS match, in
about 7 s. The planted fault ``tests/faults/arbiter_swap.patch`` swaps the two inputs of the
stage 4 arbiter in the script. LVS fails on exactly ``Xst4/Xarb`` (``XMinp`` and ``XMinn``), and
``signoff run signoff/tdc_line.toml --only faults`` passes.

The extracted line
~~~~~~~~~~~~~~~~~~

The drawn wiring slows the line by only 2%. In a single conversion at zero input at slow (``/work/runs/lead/zero``), each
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
layout key in ``signoff/pll.toml``, in ``/work/runs/lead``; the schematic column is ``slow_f``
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
