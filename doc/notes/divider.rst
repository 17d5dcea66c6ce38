Divider chain and clock buffers
===============================

The DCO output is divided by 32 in five halvers. A CML halver (``cml_div2``) takes the DCO
directly, a ``cml2cmos`` buffer turns its 1.6 GHz output into a CMOS clock (``clk16``), and four
TSPC halvers (``tspc_div2``) ripple it down to the 100 MHz ``div``. A second ``cml2cmos`` drives
``clk_out`` from the DCO into 200 fF. The assembly ``div_chain`` holds the divider path and is
included by the benches and by the analog top.

Ports
-----

=============  =====================================================  ==================================
Block          Ports                                                  Note
=============  =====================================================  ==================================
cml_div2       ``vdd vss inp inn outp outn ibias``                    leaf
cml2cmos       ``vdd vss inp inn out ibias``                          leaf, used twice
tspc_div2      ``vdd vss clk rst q qb``                               leaf, ``rst`` high forces ``q`` low
div_chain      ``vdd vss inp inn rst div ibias_div ibias_buf``        assembly, ``.include`` it
=============  =====================================================  ==================================

Every ``ibias`` port ends in a diode-connected NMOS (4 um, L = 0.4 um, two fingers) and expects
100 uA from the bias block. The port sits at 0.49 to 0.61 V over the corners (0.55 V at typical).

CML halver
----------

Two CML latches run in a master-slave loop with 1.2 kOhm rppd loads. Each tail mirrors the bias
diode six times (0.6 mA nominal). In practice each latch draws 0.45 to 0.55 mA, because the
tail runs close to triode. The clock is AC coupled through 150 fF and re-biased at 0.62 vdd by an
rppd divider, so the DCO common mode does not set the tail headroom. Every wide device is split
into fingers of about 2 um.

The output swing is about 0.55 V a side. We raised it from 0.4 V because the buffer behind it
lost its gain at ss and -40 C (see below). In a standalone run with 15 fF on each output and
0.45 V peak a side at its input, the halver divides 2.8 to 4.5 GHz at every corner and crossing
in the results table.

Note that an exactly symmetric netlist can stay in its balanced state (``outp = outn``) for the
whole transient, because nothing in the simulator breaks the tie. One wire estimate on the master
output is therefore 0.5 fF larger than its partner. No initial condition is needed in any bench.

CML-to-CMOS buffer
------------------

Each input is AC coupled (97 fF) into an inverter held at its own trip point by a 31 kOhm rppd
from output to input. A second inverter of the same P/N ratio (1.9) follows, so the signal stays
centred on the same threshold. A weak cross-coupled pair, 1/8 of the second stage, keeps the two
paths in antiphase. The true path then drives a 5 um / 9.5 um stage and the 14 um / 26.6 um
output stage, and the complementary path ends in a dummy of the first of these to load ``cn``
like ``cp``.

The same block serves the 1.6 GHz path, where its output stage is larger than the halvers need.
We kept one design because the 200 fF case sets every size. Its bias port only terminates the
bias line.

TSPC halvers
------------

Each halver is a true single-phase flip-flop with its output fed back. Reset cuts the precharge
path and pulls the precharged node low, which holds ``qb`` high and ``q`` low while the clock
runs. The ``qb`` port is the dynamic output node itself and clocks the next halver. With
buffered outputs the four carries took 0.87 ns at slow, longer than one ``clk16`` period, and the
restart count read 9. With ``qb`` taken directly the ripple from a ``clk16`` edge to ``div`` is
0.52 ns at slow and 0.37 ns at typical. A halver clocked from a kit inverter chain toggles at
4.0 GHz at slow and at ss, 1.14 V, -40 C (standalone run, not part of the bench).

Each halver is clocked by the ``qb`` of the one before, so the chain counts up from zero after
reset. The first rising edge of ``div`` follows the 8th rising edge of ``clk16``, 5 ns after
the release. A release that falls within a few tens of picoseconds of a ``clk16`` edge may count
that edge or not, so the divided clock can start one ``clk16`` period late.

Bench
-----

``benches/divider.sp`` drives ``div_chain`` and the output ``cml2cmos`` from two sine sources
through 50 Ohm each (0.9 V differential peak at vdd/2). Ideal 100 uA sources stand for the bias
block, and their supply is not counted. ``rst`` comes from a PWL source with 100 ps edges through
``sg13g2_buf_1``. ``div`` clocks two ``sg13g2_dfrbp_1`` (the PFD and the logic) and ``clk_out``
drives 200 fF. A first 4 ns run finds the phase of ``clk16``, so that the release falls half a
period after a rising edge. The nominal run then lasts 32 ns at 3.2 GHz, and two shorter runs
check the division at 3.8 and 2.8 GHz. Every run uses trap with a 5 ps step limit, which is 52
steps a cycle at 3.8 GHz.

=================  =====================================================================================
Figure             Definition
=================  =====================================================================================
div_period_ns      mean of two ``div`` periods at 3.2 GHz
div_count          the same period in input cycles (32)
restart_cycles     rising ``clk16`` edges from the fall of ``rst`` to the first ``div`` edge
duty_out_pct       one ``clk_out`` high time over the mean of eight periods, after the second ``div`` edge
duty_div16_pct     the same for ``clk16``
power_div_mw       supply of ``div_chain`` over one divided period
power_out_mw       supply of the output ``cml2cmos`` over the same period
fmax_ok, fmin_ok   1 when ``div`` has 32 input cycles at 3.8 and 2.8 GHz
=================  =====================================================================================

``restart_cycles`` counts up to the ``div`` edge itself, so it reads correctly while the ripple
stays under one ``clk16`` period (625 ps).

Results
-------

All runs below are schematic. The first five ran through ``signoff sim`` (the crossings with
``--at temp=-40`` on slow and ``--at temp=125 --at vdd=1.14`` on fast). The last two ran by hand
in ngspice with the same deck and the kit's MOS, resistor and capacitor libraries, with the
passives at the opposite corner to the transistors.

=========================  ========  ========  ========  ========  ========  ========  =========
Run                        div       restart   duty      duty      power     power     fmax_ok,
                           period    cycles    out       clk16     div       out       fmin_ok
                           (ns)                (%)       (%)       (mW)      (mW)
=========================  ========  ========  ========  ========  ========  ========  =========
typ                        10.00     8         50.56     50.00     2.02      2.12      1, 1
slow                       10.00     8         50.48     49.94     1.69      1.72      1, 1
fast                       10.00     8         50.46     49.37     2.32      2.43      1, 1
ss, 1.14 V, -40 C          10.00     8         50.60     48.19     1.66      1.74      1, 1
ff, 1.14 V, 125 C          10.00     8         50.84     49.86     2.02      2.00      1, 1
ss, passives bcs, -40 C    10.00     8         50.65     47.58     1.65      1.73      1, 1
ff, passives wcs, 125 C    10.00     8         50.84     49.76     1.99      2.00      1, 1
=========================  ========  ========  ========  ========  ========  ========  =========

The deck takes 48 to 72 s of CPU at one corner on this machine under load (about 16,000 time
points over the four transients). The divider path takes 2.0 mW at typical against its budget of
3.5 mW. The output buffer takes 2.1 mW against about 2.0 mW, of which 0.9 mW charges the 200 fF
load itself.

The small-signal load that both blocks put on each DCO output is about 40 fF in parallel with
3.7 kOhm at 3.2 GHz (typical, AC analysis at the operating point).

Failures and fixes
------------------

- The first latches ran 0.8 mA through 6 um pairs. At that density the pair needs about 0.75 V
  of gate drive, so 0.4 V of swing did not steer it and the outputs stayed near their common
  mode. Pairs were widened to 25 uA/um.
- A single 26 to 32 um finger in the output stage is modelled about twice as slow as the same
  width in 2 um fingers (20 to 80% rise of 96 ps against 49 ps into 200 fF at slow). The output missed the
  rails at slow until every wide device was split.
- At ss, 1.14 V, -40 C the inverters at their trip point carry about 12 uA each and have a gain
  of about 1.6 at 1.6 GHz. The cross-coupled pair (then 1/4 of the second stage) latched, the two
  paths settled into unequal swings, ``clk16`` had 35 to 40% duty, and at 3.8 GHz it stopped.
  We halved the pair and raised the CML swing from 0.4 to 0.55 V. The ss case with bcs passives,
  where rppd is 10% lower, needed the full 0.55 V.
- The four buffered carries exceeded one ``clk16`` period at slow (restart count 9). Fixed by
  clocking each halver from the dynamic ``qb`` node.
- A fixed release time fell within 4 ps of a ``clk16`` edge at ss, -40 C, and the count read 9.
  The bench now places the release from the measured ``clk16`` phase.

Not covered yet
---------------

- Mismatch. No mismatch run was made, and the duty of ``clk16`` is the figure most exposed to it.
- Divider noise. No ``.noise`` or jitter estimate of the chain exists yet.
- The input amplitude was held at 0.9 V differential peak. Sensitivity to a smaller DCO swing
  was not swept.
