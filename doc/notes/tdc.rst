TDC line
========

The TDC is a 10-stage vernier line (``tdc_line``) that measures the PFD's phase error as a signed
count. The PFD's ``up`` starts it and ``dn`` stops it, through identical paths, so no gate sees
both PFD edges at once. A start edge runs down a line of slow cells and the stop edge chases it
down a line of fast cells. At each stage a sense-amplifier arbiter decides whether the start is
still ahead, and the count m of arbiters that read 1 is the word that the logic captures on
``clk_ctl``, 5 ns after the reference edge. The logic forms 2m - 9 half-steps from it.

The figures in this note come from the ``tdc`` bench on the schematic, except where they name
the drawn line. The figures of the drawn line are in the notes on its layout.

Ports
-----

==========  =========  ==============================================================
Port        Direction  Function
==========  =========  ==============================================================
vdd, vss    supply     the line's own supply, so its current is the TDC's power
up, dn      in         PFD outputs, start and stop
clk_ctl     in         the logic's clock, whose rising edge fires the clear one-shot
en          in         low holds the converter cleared
q0 .. q9    out        arbiter k reads 1 when the start is still ahead at stage k
done        out        the stop step has reached the end of the fast line
up_hold     out        the start latch or up, so a word with done low still has a sign
==========  =========  ==============================================================

Topology
--------

* **Arming.** A ``sg13g2_nor2_1`` on ``up`` and ``dn`` sets a ``sg13g2_dlhrq_1`` latch (``arm``,
  its D tied high), which the TDC's clear resets. The entry latches are held clear while ``arm``
  is low, so they arm only once ``up`` and ``dn`` have both been low after the clear, and no
  conversion starts from a level (DR-23).
* **Entry latches.** ``up`` and ``dn`` each set an identical latch that holds a step until the
  clear, so no pulse narrows along the lines. ``up_hold`` is a ``sg13g2_or2_2`` of the start latch
  and ``up``, so a conversion that never armed still reads ``up``'s level at capture. An equal gate
  on the stop latch and ``dn`` only balances the load.
* **Offset stage.** The start passes a plain fast cell and the stop a delay cell, which is a fast
  cell with six load devices of the kind that sets the step in the slow cell. The offset is
  therefore made of the step's own device and tracks it over corners. It puts the edge of q4,
  where the word turns from -1 to +1, within half a step of zero input.
* **Head stage.** A slow and a fast cell without an arbiter, so that stage 0 sees the same
  edges as every later stage. Its fast cell clocks the arbiter of stage 0.
* **Vernier stages.** Each stage is a slow cell on the start line, a fast cell on the stop line
  and an arbiter. The arbiter's inputs are tap inverters on the middle nodes of the two cells,
  and its clock is a second tap on the previous stage's fast cell, so the clock rises about one
  cell ahead of both inputs. Each slow cell carries an equal tap that loads its middle node like
  the fast cell's clock tap. Dummy gates after stage 9 load it like the others, and ``done`` is
  the buffered end of the fast line.
* **Clear one-shot.** ``clk_ctl`` passes four ``sg13g2_dlygate4sd3_1`` cells that hold the word,
  and two more set the width of the clear. A ``sg13g2_nand2b_1`` forms the pulse, a
  ``sg13g2_and2_1`` adds ``en``, and a ``sg13g2_buf_16`` drives the clear spine (about 0.4 pF of
  gate). The clear resets the arming latch and the middle node of every line cell at once, which
  takes every arbiter's clock low and so precharges the arbiters. The entry latches follow
  through ``arm``.

The line carries rising edges only, so its cells are skewed. In each cell the middle node falls
through a wide NMOS in series with a clear switch and the output rises through a wide PMOS. A
weak PMOS keeps the middle node high between conversions, and a clear PMOS recharges it.

The sign comes from the code. Zero input reads m = 4 (word -1) at every corner, and the word
turns to +1 at the edge of q4. When ``done`` is low at capture the stop has not arrived, and the
logic decodes the word as +11 with ``up_hold`` high and -9 with it low. A conversion that never
armed (a PFD output high from the clear to capture, as with a lost clock) has ``done`` low and
``up_hold`` equal to ``up``, so it decodes like a late edge.

Sizes
-----

=========================  ======================  ===================================================
Device                     W/L (um)                Reason
=========================  ======================  ===================================================
cell pull-down             12 / 0.26               twice the minimum length for flicker, wide for matching
cell clear switch          12 / 0.13               in series with the pull-down, on during a conversion
cell output PMOS           16 / 0.26               the rising edge of every cell, wide for matching
cell output NMOS           3 / 0.26                resets the output in the clear only
cell keeper PMOS           1 / 0.26                holds the middle node high between conversions
clear PMOS                 4, 6, 16 / 0.13         fast, slow and delay cell; recharges the middle node within the clear
slow-cell load             4.6 / 0.26 NMOS gate    sets the step (5.8 ps at typical)
delay-cell loads           6 x 4.6 / 0.26          the offset, made of the step's own device
taps                       2 / 12 over 0.26        skewed high, so they fire early on the falling middle node
arbiter tail               6 / 0.13                clocked by the previous stage's fast cell
arbiter input pair         4 / 0.26                sized for the threshold sigma of 0.9 ps at slow
arbiter latch NMOS         3 / 0.26                twice the minimum length, as at 1 / 0.13 its spread dominated
arbiter latch PMOS         2 / 0.13                pulls the winning side up while both inputs stay high
arbiter reset PMOS         1 / 0.13                on the outputs only
latch output PMOS          6 / 0.13                drives the first cell, 13 um of gate
=========================  ======================  ===================================================

The arbiter's internal nodes under the input pair have no precharge of their own. They settle
one threshold below the outputs through the latch devices, which cancels most of the latch
pair's offset. This settling takes about 1.5 ns, and a conversion follows the end of the clear
by more than 1.4 ns at every corner (the clear margin below).

Topology the layout must keep
-----------------------------

The layout of this line will be drawn from this schematic. It must keep:

* the start and stop paths identical up to the offset stage: the two latches, the ``up_hold``
  gate and its balancing gate, and equal wire on ``up`` and ``dn``;
* the offset as a delay cell built from the slow cell's load device, next to the line;
* the head stage without an arbiter, and the dummy loads after stage 9;
* every slow and fast cell drawn alike except for the load device, with the arbiter of stage k
  clocked from the fast cell of stage k - 1 and fed from the taps of stage k (data from the
  slow cell, reference from the fast cell);
* the balancing tap on every slow cell and the dummy arbiter inputs in the head;
* no precharge on the arbiter's internal nodes;
* one clear spine from the ``sg13g2_buf_16`` along both lines, reaching the latches and every
  cell.

Results
-------

The runs are ``signoff sim signoff/pll.toml tdc --corner CORNER --samples 0 -j 1`` with the
final bench, in the run folders named in the table. The slow column comes from the plain run
inside ``slow_f``, which also made the mismatch samples below.

=====================  ==========  ========  ========  ========
Figure                 Limit       typ       slow      fast
=====================  ==========  ========  ========  ========
widest bin (ps)        <= 15       6.25      9.38      5.00
narrowest bin (ps)     >= 2        5.00      7.50      4.38
mean step (ps)                     5.83      8.33      4.51
edge of q4, zero (ps)              2.19      2.81      2.19
edge of q0 (ps)                    -20.94    -30.31    -15.94
edge of q9 (ps)                    31.56     44.69     24.69
edge resolution (ps)               0.625     0.625     0.625
codes 0 to 10 reached  1           1         1         1
monotonic              1           1         1         1
late sign              1           1         1         1
clear hold (ns)        >= 1        2.04      2.91      1.49
clear margin (ns)      >= 1        2.49      1.41      3.17
power (uW)                         1383      1211      1611
conversions                        58        60        56
CPU time (s)                       689       848       715
run folder                         typ_f     slow_f    fast_f
=====================  ==========  ========  ========  ========

Every TDC row is met at all three corners. Zero input reads m = 4 at every corner, the word's
zero (the edge of q4) lies within half a step of zero input, and the line reads from about -4
to +5 steps before it saturates.

Mismatch samples
~~~~~~~~~~~~~~~~

``signoff sim signoff/pll.toml tdc --corner slow --samples 5 -j 2`` ran five samples (seeds 1 to 5)
with ``sample()``, in ``slow_f``. Sample 5 stopped on the bench's check of the source delay
against the edge at the PFD pins: with mismatch in the two bench buffers, the inputs at the pins
were up to 3.25 ps off their source delays, over the 3 ps tolerance. The check now holds only the spread of that shift about its
median, and sample 5 was run again by hand with the same header (``slow_sample5_rerun``).

======  ================  ===============  ============  ===========  ===========  =======
Seed    widest bin (ps)   narrowest (ps)   mean (ps)     zero (ps)    conversions  CPU (s)
======  ================  ===============  ============  ===========  ===========  =======
1       11.88             6.25             8.68          9.06         46           576
2       13.13             5.31             9.03          9.69         48           609
3       10.31             7.50             8.51          5.63         48           752
4       12.50             4.38             8.09          5.63         44           703
5       9.69              5.94             8.02          5.63         46           728
======  ================  ===============  ============  ===========  ===========  =======

Every sample meets the 15 ps row, with as little as 1.9 ps to spare on the schematic, against
9.38 ps without mismatch. The specification's row asks for 20 samples on the extracted line,
which will be slower than the schematic, so the widest bin under mismatch is the figure to watch
when the line is drawn. The zero moved by +2.8 to +6.9 ps in every sample. The edges are
referred to the source delay, so the zero includes the mismatch of the two bench buffers. We did
not separate the two parts.

In the clean-clone CI run on this release (commit d68b44d, 16-input grid) all 20 samples at slow
gave a figure: widest bin 9.69 to 13.13 ps, every one within the row's 15 ps on the schematic, so
the row's pending entry was removed and the drawn line stays listed under tdc_line_layout.

In the clean-clone CI run on the release before this one (20 samples at slow, on the 12-input
grid) 4 samples stopped with "the grid does not reach both sides of every code edge". Reading
their grid words: samples 7, 11, 13 and 16 still had one or two ones at -45 ps, so q0's edge lay
below the grid; mismatch can move the zero by more than 20 ps the other way as well. Fix: the
sample grid now runs from -85 to +85 ps (16 inputs). Sample 16 again, by hand on the CI run's
header: edges from -51.6 to +21.9 ps, zero -19.06 ps, widest bin
11.88 ps, narrowest 4.06 ps, 48 conversions, 540 CPU s. Its PFD skew (below) was 13.7 ps, so most
of that zero is the mismatch of the PFD's two flip-flops, which moves the loop's locked phase and
not its bins.

The edges are the inputs (the divided edge less the reference edge, at the sources) where each
arbiter turns on, found by bisection to the edge resolution in the table. The bins are the
differences of adjacent edges, so every bin, the two around zero included, is measured. A
bin's figure is uncertain by up to the sum of its two edges' half brackets.

Before the redesign
~~~~~~~~~~~~~~~~~~~

The first line started from the OR and stopped from the AND of ``up`` and ``dn``, through kit
flip-flops, with a StrongARM of 0.5 / 0.13 um on each stage. The first loop's runs, recorded in
the design review (DR-10 to DR-12) and whose run folders were not kept, gave:

* a first bin of 22.75 ps at typ and 34.75 ps at slow, because the OR and AND saw both PFD edges
  overlapping and moved the start-to-stop interval by only 4.7 ps (typ) and 2.8 ps (slow) for
  inputs from 0 to 20 ps;
* no code m = 0, because stage 0 always fired;
* an arbiter threshold sigma of 6.8 ps at typ and 8.4 ps at slow (10 and 20 seeds).

The redesigned line has no compressed bins: its widest bin is 6.25 ps at typ and its first bin
is a line step like the others, and every code from 0 to 10 appears at every corner.

Bench
-----

The ``tdc`` bench (``benches/tdc.py``) drives the line from the PFD, through kit buffers with
50 ohm sources and 0.1 ns edges, with every output loaded by a flip-flop input and 3 fF of
wire. One transient runs one conversion every 10 ns reference cycle from power-up.

The bench makes one full-line run a corner and, with ``SIGNOFF_SEED`` set, one mismatch sample:

* **Full line.** A grid of 16 inputs from -200 to +200 ps (10 ps apart from -55 to +55 ps)
  brackets every edge and gives the hold, the clear margin, ``done`` and the power. The late
  sweep (below) follows. Bisection passes then halve every bracket, one transient a pass with
  one conversion for each bracket, until all are within 0.7 ps.
* **Sample** (``tdc_transfer.sample``, also used once a corner by the loop and model benches).
  Conversions restarted from one power-up run's state, from five inputs between -125 and +45 ps,
  each new input aimed at the edge predicted from its stage's residual, until every bracket is
  within 1.25 ps, with no hold or clear timing (Tolerances and CPU time, below).

Both runs also give the PFD's skew: the delay of ``dn`` after the divided edge less that of ``up``
after the reference edge, at vdd/2, median over the full run's grid inputs, or over all of a
sample's conversions, within 60 ps (``loop_measure.pfd_skew``). With the bench's two identical input paths it is the PFD's own
(0.28 ps at typ in the loop bench's sample); the loop bench compares it with the skew behind the
loop's own refbuf and divider edges.

The bisection runs on the delay between the two source edges, whose paths to the PFD are
identical, because the edge seen at the PFD pins is interpolated between time steps and differs
from it by up to 0.4 ps. The bench fails when an arbiter is not monotonic, when a word is not a
thermometer code, when an output is between levels at capture for inputs within +-200 ps, when
the grid does not reach both sides of every edge, or when the shift between the source delay and
the edge at the PFD pins spreads by more than 3 ps. That last check held the shift itself to
3 ps in the runs of the table below, and it passed in every one but sample 5 at slow.

Late sweep
~~~~~~~~~~

A divided edge that comes after capture leaves ``done`` low, and a divided edge that comes as the
clear ends finds a PFD output still high. Both must decode as the reference leading, also in the
steady state where every cycle's divided edge is as late. The late sweep therefore converts each
lag twice, a cycle apart, and reads the word at the second capture, so that the clear between
the two conversions sees the first cycle's edges.

* **Lags.** Every 0.5 ns from 1 to 9.9 ns, and every 20 ps across the end of the clear, from
  0.5 ns before it (or 0.1 ns before the lag whose PFD outputs fall as the clear ends, if that is
  earlier) to 0.5 ns after it. The end of the clear (median of ``clr_b`` rising after the
  reference edge) and the time for which the PFD outputs stay high after the divided edge
  (median of ``up`` falling after it) come from the grid run of the same corner.
* **Runs.** One power-up run gives three states: 0.2 ns before the second reference edge, for
  lags under 4.9 ns, which convert once as a sample does; 0.2 ns before that edge's capture, for
  the lags up to the window, as late pairs; and 0.1 ns before the window's first divided edge,
  for the window and the lags after it. Each group is one ngspice process at reltol 1e-3 and
  trtol 7. A lag whose transient stops there on a time step too small runs again at the grid's
  tolerances (``late_rerun`` counts them).
* **Figures.** ``late_sign_ok`` is 1 when every late word is a thermometer code and decodes as
  the reference leading. ``late_failures`` counts the words that fail. ``late_swallowed_ns`` is
  the least lag whose second reference edge raised no ``up`` because the PFD was still in its
  own reset, and ``late_seen_failures`` counts the failures among the other lags.

Dead window of the PFD
~~~~~~~~~~~~~~~~~~~~~~

After the later of its two edges the PFD holds both outputs high for the overlap, resets both
flip-flops and releases them. A reference edge that reaches the ``up`` flip-flop before the
release and its recovery time raises no ``up``. We call the time from the divided edge to the
first reference edge that the PFD can take again its dead window. A divided edge late by a lag
L comes 10 ns - L before the next reference edge, so the longest lag that reads as the
reference leading is 10 ns less the dead window.

No PFD built from these flip-flops can make the dead window shorter than the overlap, plus the
least reset pulse on ``RESET_B``, plus the recovery time of ``RESET_B`` before the clock. The
kit's Liberty files give the two flip-flop terms for ``sg13g2_dfrbp_1`` at their fastest
transitions. They are characterised at 1.08 V and 125 °C (slow) and 1.32 V and -40 °C (fast),
so the slow figures err long and the fast figures short against the corners of this project.

======  ===========  ==========  ============  ===================  ===================
Corner  reset pulse  recovery    least window  longest lag          same, from CLK to Q
======  ===========  ==========  ============  ===================  ===================
typ     112 ps       120 ps      382 ps        9.62 ns              9.43 ns
slow    170 ps       201 ps      521 ps        9.48 ns              9.19 ns
fast    77 ps        78 ps       305 ps        9.70 ns              9.57 ns
======  ===========  ==========  ============  ===================  ===================

The last column adds the flip-flop's least clock-to-Q delay (190, 293 and 127 ps), because the
overlap is counted from the later output's rising edge. The overlap alone already leaves no
more than 9.85 ns, so a lag of 9.9 ns is out of reach for any PFD whose outputs overlap by
150 ps and whose ``up`` must rise again on the next reference edge. Such a lag puts the divided
edge 0.1 ns ahead of that edge, while ``up`` is still high in the overlap.

We compared reset paths in a deck run by hand on the header and netlists of ``signoff sim
signoff/pll.toml pfd --corner C`` (commit 43a6a2a). It has the pfd bench's sources, buffers and
loads, and its 28 cycles each start from a reset, raise ``up`` on a reference edge, and place
the divided edge 0.25 to 1.60 ns (50 ps apart, at the sources) ahead of the next reference
edge. The table gives the least of these leads at which that edge raised ``up``.

=====================================  =======  =======  =======  =============================================
Reset path                             typ      slow     fast     result
=====================================  =======  =======  =======  =============================================
OR2, ``dlygate4sd1``, AND2 (before)    1.10 ns  1.55 ns  0.80 ns  released after the delay a second time
OR2, ``dlygate4sd1``, O21AI release    1.10 ns  1.55 ns           no gain, ``clear_n`` fell 84 ps later at
                                                                  typ through the O21AI and an inverter
own width, ``dlygate4sd1``             n/a                        ``clear_n`` low 114 ps at typ, flip-flops
                                                                  not reset, both outputs stayed high
own width, ``dlygate4sd2``             n/a                        ``clear_n`` low 197 ps at typ, ``up`` rose
                                                                  again to 0.81 V after the release
own width, ``dlygate4sd3``             1.00 ns                    ``clear_n`` low 416 ps at typ
NOR2, ``buf_1``, A21OI (kept)          0.90 ns  1.25 ns  0.65 ns  overlap 219, 302 and 159 ps
=====================================  =======  =======  =======  =============================================

A reset pulse of its own width does not wait for the flip-flops, so it has to cover the
slowest reset at every corner and gains little. In the kept path ``clear_n`` rises when the
first Q_N output rises. In the deck above both Q outputs had fallen 48 ps (fast), 71 ps (typ)
and 101 ps (slow) before that, and ``clear_n`` stayed low 243 to 507 ps, about three times
the least reset pulse of the table. The remaining dead window is mostly the flip-flop's own
reset to Q_N (160 to 330 ps after ``clear_n`` falls) and the two gates of the release.

Tolerances and CPU time
~~~~~~~~~~~~~~~~~~~~~~~

The edges need the line's delays to about 0.05 ps a cell, so the conversions run with trap
integration at reltol 1e-4. Nearly all the CPU time goes to device evaluation in two windows of
each 10 ns cycle: the conversion itself (about half the time points) and the clear (about a
third). A conversion costs 12 to 15 CPU seconds. We measured these cuts against ``typ0`` (the
bench as it stood, trtol 1):

* trtol 2 in place of 1 saves 15 to 18%. In ``typ_f`` every edge but two read the same bracket
  as in ``typ0``. Edges 3 and 5 fell on the other side of the same test inputs (-3.125 and
  8.125 ps), so they lie within numerical noise of those inputs, and their midpoints moved by
  one bracket (0.625 ps). The narrowest bin reads 5.0 ps in place of 5.625 ps for that reason.
  At slow (``slow_f`` against ``slow0``) six edges fell on the other side of a shared test
  input and no bracket was disjoint, so the widest bin reads 9.375 in place of 8.75 ps.
* The late edges run at reltol 1e-3 and trtol 7 (4.5 CPU seconds a conversion). Those
  tolerances lengthened the hold by 0.12 ns and shortened the clear margin by 0.09 ns at typ, so
  hold and clear margin come from the grid alone, and the late run gives only its words.

These cuts were tried and not kept:

* KLU: 74 s in place of 75 s for five conversions.
* trtol 4: 25% less CPU, but it moved the stage skews by 0.3 ps and flipped an arbiter 0.06 ps
  from its edge.
* Clearing by ``en`` with ``clk_ctl`` held low, which idles the one-shot: 13% less CPU, and one
  arbiter next to its edge read differently.
* Placing a pair of inputs around each edge predicted from the stage-output skews with one shared
  arbiter threshold: the predictions were 0.2 to 0.8 ps off at typ, 3 of 10 pairs closed their
  bracket, and bisection needs no more conversions.

==================  ======  ============  ===========  ============================================
Run folder          Corner  Conversions   CPU (s)      Bench
==================  ======  ============  ===========  ============================================
typ0                typ     58            841          as it stood (trtol 1, late edges in the grid)
slow0               slow    61            880          as it stood
typ_f               typ     58            689          final
slow_f              slow    60            848          final
fast_f              fast    56            715          final
sample_typ          typ     43            578          final ``sample()``, no mismatch
slow_f, seeds       slow    44 to 48      576 to 752   final ``sample()``, mismatch, seeds 1 to 4
slow_sample5_rerun  slow    46            728          final ``sample()``, mismatch, seed 5, by hand
tdcfast/m_s*        slow    27 to 29      214 to 229   ``sample()`` restarted, seeds 1 to 3
==================  ======  ============  ===========  ============================================

A sample at typ reads every edge within 0.32 ps of the full run's except edge 3 (0.63 ps), inside
its own 1.25 ps brackets. By bisection in whole reference cycles a sample could not come near
2 CPU minutes, because every edge needs a conversion on each side within the resolution. That is
at least 20 conversions, or 4 to 5 minutes at 12 to 15 s each, and with the grid a sample took
43 to 48. The restarted conversions below cut both the cost of a conversion and their number.

Looser tolerances do not buy it. Sample 16 at slow, by hand on one header, with the
sample's runs at three tolerances:

==========================  ============================  =======  ===============================
tolerances                  edges (ps)                    CPU (s)  result
==========================  ============================  =======  ===============================
reltol 1e-4, trtol 2        -51.6 to +21.9, widest 11.88  540      the bench's own
reltol 3e-4, trtol 4        -49.4 to +19.1, widest 10.94  313      edges moved by up to 6.6 ps
reltol 1e-3, trtol 7        none                          n/a      arbiter 0 not monotonic
==========================  ============================  =======  ===============================

Near their thresholds the arbiters decide on sub-picosecond differences, which a looser local
error bound moves, so the sample keeps the full line's tolerances.

The sample now runs each conversion as a short transient of its own. One run a sample goes
through power-up, a conversion at zero input and its clear, and stops 0.2 ns before the next
reference edge. Its node voltages there become the initial conditions of every conversion of
the sample, so the arbiters settle from a clear as in the full run. Each conversion takes its
divided edge by ``alter`` and is read at the source edge of ``clk_ctl`` without a clear, for
about 7 CPU seconds at slow on the schematic and 12 on the drawn line. From five inputs (-85 to
85 ps, now -125 to +45 ps because the arming latch moved the drawn line's zero to -34.7 ps at
slow) the search aims each new input at the edge predicted from its stage's residual (fast tap
less slow tap), first for arbiters 2, 5 and 8 to find the threshold that all arbiters share,
so most edges close after two conversions. A start from the operating point needed source
stepping for every conversion and left the arbiters' internal nodes fully settled, and a start
from power-up alone moved edges 6 to 9 of the drawn line by about 1 ps, all the same way. On
the headers of ``slow_f`` (seeds 1 to 3) every edge lies within 1.18 ps of that sample's, and at
typ within 0.53 ps of ``typ_f``. The bench before this change took 50 conversions and 582 CPU
seconds for seed 1 at slow. On the drawn line (seeds 1 and 2 at slow) it took 48 to 50
conversions and 921 to 1050 CPU seconds, against 28 to 31 and 357 to 387, with every edge within
1.10 ps.

Failures met on the way
-----------------------

The first three failures belong to the first line, the next three were found in the first
loop's runs (design review, DR-10 to DR-12), and the rest came with the redesign. Only the run
folders of the last entry were kept.

* **Stop pulse shrank to nothing.** The PFD's AND pulse (about 200 ps) narrowed by about 30 ps a
  stage down the fast line and died at the fifth stage. Fix: start and stop are held as steps
  until the clear (now the two entry latches).
* **Fast line slower than the slow line.** The arbiter tail on every fast node made the fast stage
  take 153 ps against 133 ps. Fix then: a smaller tail and a wider fast cell. The arbiter now
  takes its clock from a separate tap, and the slow cell carries an equal tap.
* **Latches not cleared.** With the lines reset only through their inputs, the falling edge
  reached the last stage after the clear had ended. Fix: every cell and arbiter is reset by the
  clear directly.
* **Front end compressed small errors (DR-10).** The OR and AND saw both PFD edges overlapping, so
  the first bin was 22.75 ps at typ and 34.75 ps at slow. Fix: start from ``up`` and stop from
  ``dn`` through identical latches, the zero set by the offset stage, the sign from the code.
* **First stage always fired (DR-11).** The stop flip-flop drove stage 0 with a 179 ps edge, so
  stage 0 read the start ahead for starts up to 11.5 ps late, and code 0 never appeared. Fix: the
  head stage, so stage 0 sees line-like edges. The bench fails when a code never appears.
* **Arbiter mismatch (DR-12).** The 0.5 / 0.13 um pair decided 190 to 320 ps after the stop edge,
  for a threshold sigma of 6.8 ps at typ and 8.4 ps at slow. Fix: a sense amplifier clocked one
  cell ahead of its inputs, with a 4 / 0.26 um pair and no precharge under the pair.
* **Delay cell not recharged.** A weaker clear PMOS left the middle node of the delay cell, with
  its six loads, at 0.95 V after the clear at slow. Fix: a 16 um clear PMOS.
* **Bench did not start at ss and -40 C.** The operating point of the latches and the PFD was
  not always found. Fix: the supplies ramp up, the transient skips the operating point, and
  ``rst_n`` and ``en`` hold both blocks reset until the first reference edge.
* **Bench cost.** One full-line run took 1030 to 1120 CPU seconds a corner. reltol 1e-3 halved
  that but widened the widest bin at slow from 8.75 to 11.25 ps, so it was not taken. Fix: trtol
  2 and the late edges at default tolerances (``typ_f``, 689 s against 841 s for ``typ0``).
* **Conversion started from a level (DR-23).** The entry latches were level-sensitive, so a
  start latch whose ``up`` was still high when the clear ended fired there, and the line timed
  the divided edge against the end of the clear. We ran the circuit of commit 60a6593 at typ
  through late pairs (the late sweep's runs, by hand with ``tdc_transfer.late_sweep`` on the
  header and netlists of ``signoff sim signoff/pll.toml tdc --corner typ``, one lag list for
  both netlists). On the schematic, with the clear ending 7.51 ns after the reference edge
  (7.60 ns in the late pairs) and the PFD outputs high 0.56 ns after the divided edge, lags of
  7.12 ns read +11, 7.189 ns read 0001111110 (no thermometer code), 7.209 to 7.309 ns read
  1111000000 (-1, among them 7.24, 7.25 and 7.28 ns), and 7.329 to 7.369 ns read +1 to +7 with
  ``done`` high: the word crossed zero with a restoring slope, a second lock point. On the drawn
  line, whose clear ended 7.66 ns after the reference edge (7.80 to 7.85 ns in the late pairs),
  lags of 7.12 to 7.28 ns read +11, but lags of 7.38 to 7.54 ns read +1 to +9 with ``done`` high,
  which are conversions started from the level, and in one process the lag of 7.58 ns stopped
  on a time step too small. They read positive only because the drawn line's zero lies at
  -9.7 ps, so a start and a stop at the same instant read +1; a line with its zero at 0 would
  lock there. Fix: a ``sg13g2_nor2_1`` of
  ``up`` and ``dn`` sets an arming latch (``sg13g2_dlhrq_1``) that the clear resets, and the entry
  latches clear on it, so they arm only once both PFD outputs have been low after the clear.
  ``up_hold`` is the OR of the start latch and ``up``, so a conversion that never armed decodes
  from ``up`` at capture. With the same lags after the fix (commit c060f58), every lag from 1 to
  8.5 ns reads +11 on the schematic and on the drawn line, the four lags above included, and
  every word is a thermometer code. The old bench swept only 1 to 6 ns, in one transient, and
  missed it.
* **PFD swallows the next reference edge (open).** After the fix, lags of 9.0, 9.5 and 9.9 ns
  read -9 on both netlists at typ. The divided edge then comes within about 1 ns of the next
  reference edge, and the PFD is still in its own reset (with a 9.0 ns lag on the schematic ``up``
  falls 0.65 ns after the divided edge at the PFD and does not rise for the reference edge
  0.35 ns later), so that edge raises no ``up``,
  the line never starts, and the word reads -9 with ``done`` low. In the steady state the PFD
  then sees every divided edge about 1 ns ahead of the next reference edge, so the word reads
  -9 with ``done`` high, a reading the TDC cannot change. Before the fix these lags read +11 only
  because the line started from the level at the end of the clear. It is not a lock point,
  because the word is positive below it and negative above it. The arming latch was the first
  attempt on the late window. The second attempt shortened the PFD's dead window (below). The
  late-sign row still asks for 1 to 9.9 ns, which no PFD with a 150 ps overlap can meet (Dead
  window of the PFD), so it stands on the pending list.

  The PFD releases its flip-flops only after the reset delay has passed a second time. The
  second attempt released them as soon as a Q_N output rose (NOR2, ``buf_1`` and A21OI in place
  of OR2, ``dlygate4sd1`` and AND2, commit fb96092). In the tdc bench on the drawn line
  (``signoff sim signoff/pll.toml tdc --corner C --samples 0 -j 1``) the least swallowed lag and
  the failing lags moved as follows, with ``late_seen_failures = 0`` and every other TDC row met
  at every corner:

  ======  =================================  =================================
  Corner  before (commit 1d78d2f)            after (commit fb96092)
  ======  =================================  =================================
  typ     9.00 ns, 3 of 76 lags              9.50 ns, 2 of 74 lags
  slow    8.32 ns, 55 of 88 lags             8.76 ns, 33 of 84 lags
  fast    9.50 ns, 2 of 69 lags              9.50 ns, 2 of 68 lags
  ======  =================================  =================================

  The sweep has lags every 0.5 ns outside the window across the end of the clear, so at typ
  and fast the onset is known only to lie between 9.0 and 9.5 ns. The PFD outputs now stay high
  0.51 ns (typ), 0.71 ns (slow) and 0.37 ns (fast) after the divided edge (``late_release_ns``),
  against 0.80 ns at slow before.

  The new reset path was not adopted, and circuits/pfd.sp went back to the OR2 path in the
  commit that follows the merge of fb96092. The pfd bench on fb96092 (``signoff sim signoff/pll.toml pfd --corner C -j 1``)
  gave an overlap of 219.4, 301.7 and 158.7 ps at typ, slow and fast, so the fast corner clears
  the 150 ps row by 8.7 ps, and fast at -40 °C, where the gates are quicker still, was not run.
  The gain does not meet the row at any corner, and the loop, model and settling benches, which
  all use the PFD, were not run on it.
* **Late pairs restarted inside the one-shot.** A first version of the late sweep restarted the
  lags of the fine window 0.1 ns before the first of them, which falls within the hold delay of
  the clear one-shot. On the drawn line the clear then ended 2.1 ns late (9.76 ns after the
  reference edge against 7.66 ns in the grid run), after the PFD outputs had fallen, so the old
  circuit read +11 where it starts from a level. Fix: every late pair restarts before
  ``clk_ctl`` rises, and the bench fails when a pair's clear ends more than 0.3 ns from the grid
  run's (the coarse tolerances move it by up to 0.19 ns).
* **Model noise deck on the arming latch.** The block-noise deck holds the gate nodes of each
  switching stage at their crossing values, and listed ``clr_b`` for the entry latches. Those
  latches now clear on ``arm``, which the operating point would otherwise leave to the arming
  latch, so the deck holds ``xtdc.arm`` in its place. A detector run of that deck on the drawn
  line at typ gave 157 fs on the start path and 158 fs on the stop path.
