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

Every ``ibias`` port ends in a diode-connected NMOS (4 um, L = 0.4 um, two fingers) and takes
100 uA from one output of the bias block. In ``cml_div2`` the diode sets both latch tails, and in
``cml2cmos`` it sets the current of the input stage.

CML halver
----------

Two CML latches run in a master-slave loop with 1.2 kOhm rppd loads. Each tail mirrors the bias
diode six times (0.6 mA nominal). In practice each latch draws 0.45 to 0.55 mA, because the
tail runs close to triode. The clock is AC coupled through 150 fF and re-biased at 0.62 vdd by an
rppd divider, so the DCO common mode does not set the tail headroom. Every wide device is split
into fingers of about 2 um.

The output swing is about 0.55 V a side. We raised it from 0.4 V because the buffer behind it
lost its gain at ss and -40 C (see below). The swing is the tail current times an rppd load, and
the bias current goes as the inverse of an rppd resistor, so the swing does not follow the
resistor corner.

Note that an exactly symmetric netlist can stay in its balanced state (``outp = outn``) for the
whole transient, because nothing in the simulator breaks the tie. One wire estimate on the master
output is therefore 0.5 fF larger than its partner. No initial condition is needed in any bench.

CML-to-CMOS buffer
------------------

The buffer has a current-biased input stage, then the self-biased inverter chain of the first
design.

Each side of the input stage is a push-pull pair, an 8 um PMOS over a 6 um NMOS, both at minimum
length. Each gate is AC coupled from the input through about 40 fF. The NMOS gate is held by a
41 kOhm rppd from the stage output, and the PMOS gate by a 41 kOhm rppd from a PMOS diode that
takes a 1:1 copy of the ``ibias`` current. The PMOS then mirrors twice that current, so the stage
runs at 150 to 220 uA a side over the corners, and its NMOS gm stays at 1.3 to 1.9 mS. Because
both gates are driven, the rising and falling edges are alike.

A self-biased inverter cannot do this job at the slow cold crossing. At ss, 1.14 V and -40 °C the
inverter at its trip point carries 8 uA, and an AC analysis at that point gives a gain of 0.7 to
0.9 per stage at 3.2 GHz. The first buffer worked there only because a 0.45 V input overdrove it.

The input stage output sits at the NMOS Vgs, which is not the trip point of the inverters, so it
is AC coupled again (97 fF) into an inverter held at its own trip point by a 31 kOhm rppd from
output to input. A second inverter of the same P/N ratio (1.9) follows, so the signal stays
centred on the same threshold and the duty stays near 50%. A weak cross-coupled pair, 1/8 of
the second stage, keeps the two paths in antiphase. The true path then drives a 5 um / 9.5 um
stage and the 14 um / 26.6 um output stage, and the complementary path ends in a dummy of the
first of these to load ``cn`` like ``cp``.

The same block serves the 1.6 GHz path, where its output stage is larger than the halvers need.
We kept one design because the 200 fF case sets every size.

The small-signal load on each DCO output at 3.2 GHz, from the halver and the output buffer
together, is 63 fF in parallel with 2.9 kOhm (typical, AC analysis at the operating point, run by
hand). The first buffer gave 45 fF and 4.6 kOhm in the same deck. The real part comes mostly from
the Miller conductance of the input stage near its own bandwidth.

TSPC halvers
------------

Each halver is a true single-phase flip-flop with its output fed back. Reset cuts the precharge
path and pulls the precharged node low, which holds ``qb`` high and ``q`` low while the clock
runs. The ``qb`` port is the dynamic output node itself and clocks the next halver. With
buffered outputs the four carries took 0.87 ns at slow, longer than one ``clk16`` period, and the
restart count read 9. With ``qb`` taken directly the ripple from a ``clk16`` edge to ``div`` is
0.52 ns at slow and 0.37 ns at typical.

Each halver is clocked by the ``qb`` of the one before, so the chain counts up from zero after
reset. The first rising edge of ``div`` follows the 8th rising edge of ``clk16``, 5 ns after
the release. A release that falls within a few tens of picoseconds of a ``clk16`` edge may count
that edge or not, so the divided clock can start one ``clk16`` period late.

Bench
-----

``benches/divider.sp`` drives ``div_chain`` and the output ``cml2cmos`` from two sine sources
through 50 Ohm each, at vdd/2 with 0.30 V peak a side (``swing``), which is the least DCO swing
that the buffers are designed for at any corner. Each DCO line carries the 15 fF wire estimate
of the analog top. The bias block itself feeds the three ``ibias`` ports, with its fourth output
loaded by a copy of the DCO tail diode, and its supply is not counted in the power figures. ``rst``
comes from a PWL source with 100 ps edges through ``sg13g2_buf_1``. ``div`` clocks two
``sg13g2_dfrbp_1`` (the PFD and the logic) and ``clk_out`` drives 200 fF. A first 4 ns run finds
the phase of ``clk16``, so that the release falls half a period after a rising edge. The nominal
run then lasts 32 ns at 3.2 GHz, and two shorter runs check the division at 3.8 and 2.8 GHz.
Every run uses trap with a 5 ps step limit, which is 52 steps a cycle at 3.8 GHz.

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
stays under one ``clk16`` period (625 ps). The row ``clk_out_duty_slow_cold`` holds the duty at
the slow corner at -40 °C, where the first buffer failed.

Results
-------

All runs below are schematic, at 0.30 V peak a side unless the run says otherwise. The first
five ran through ``signoff sim`` with one thread (the crossings with ``--at temp=-40`` on slow and
``--at temp=125 --at vdd=1.14`` on fast). The others ran by hand in ngspice from the same decks,
with the resistor and capacitor libraries at the opposite corner to the transistors, or with the
``swing`` parameter lowered.

=============================  ========  ========  ========  ========  ========  ========  =========
Run                            div       restart   duty      duty      power     power     fmax_ok,
                               period    cycles    out       clk16     div       out       fmin_ok
                               (ns)                (%)       (%)       (mW)      (mW)
=============================  ========  ========  ========  ========  ========  ========  =========
typ                            10.00     8         50.26     50.92     2.41      2.63      1, 1
slow                           10.00     8         49.84     51.30     1.98      2.16      1, 1
fast                           10.00     8         50.01     50.09     2.88      3.04      1, 1
ss, 1.14 V, -40 C              10.00     8         48.98     51.95     1.90      2.17      1, 1
ff, 1.14 V, 125 C              10.00     8         50.38     49.90     2.49      2.54      1, 1
ss, bcs, 1.14 V, 125 C         10.00     8         50.04     51.46     2.20      2.23      1, 1
ff, wcs, 1.26 V, -40 C         10.00     8         49.73     49.87     2.53      2.96      1, 1
ss, bcs, 1.14 V, -40 C         10.00     8         48.60     51.90     2.08      2.22      1, 1
ff, wcs, 1.14 V, 125 C         10.00     8         50.04     49.53     2.18      2.45      1, 1
ss, 1.14 V, -40 C, 0.20 V      10.00     8         48.48     51.66     1.81      2.16      1, 1
ss, 1.14 V, -40 C, 0.15 V      10.00     8         47.62     51.28     1.76      2.13      1, 1
=============================  ========  ========  ========  ========  ========  ========  =========

In the runs with the passives against the transistors the bias block gives 79 to 121 uA instead
of 93 to 110 uA, and the chain still divides from 2.8 to 3.8 GHz with ``clk_out`` within 48.6 to
50.0% duty.

The deck takes 53 to 71 s of CPU at one corner on one thread on the shared machine, with about
16,000 time points over the four transients, nearly all at the 5 ps step limit. The slow corner
runs it twice in CI, once more for the slow cold row. Run back to back at typical by hand, the
deck of the first design (ideal bias sources, first buffer, 0.45 V a side) took 44 s twice, and
this deck 56 to 71 s in three runs. The bias block and the two input stages add 50 MOS (263 to
313) and 34 passives to the deck. The time step is the same, so the cost follows the device
count and the load of the machine.

At typical the divider path takes 2.4 mW against its budget of 3.5 mW, and the output buffer
2.6 mW against about 2.0 mW, of which 0.9 mW charges the 200 fF load itself. The input stages add
about 0.5 mW to each buffer.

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
- Driven at 0.30 V a side with the bias block's own current, the first output buffer gave
  ``clk_out`` 69.7% duty at ss, 1.14 V, -40 °C, with a high level of 1.06 V (signoff run at the
  slow cold crossing). The self-biased inverters have no small-signal gain at 3.2 GHz there. Three
  designs were tried in a standalone deck of the buffer at that crossing:

  * a resistor-loaded CML preamplifier with a 0.4 to 0.6 mA tail ahead of the inverters. At
    1.14 V its output is limited to about 0.56 V peak to peak a side, no more than the DCO swing
    itself, and the cross-coupled pair then latched with ``clk_out`` stuck low;
  * an NMOS common-source stage with a PMOS current-source load from ``ibias``. It reached full
    swing, but its current-limited rising edge gave 43.7% duty;
  * the push-pull stage with both gates driven, now in the design, which gave 49.4% duty.

- The first push-pull stage had 97 fF couplings and 20 kOhm bias resistors, and loaded each DCO
  output with 30 fF in parallel with 1.9 kOhm at 3.2 GHz. Couplings of about 40 fF and 41 kOhm
  resistors bring it to 28 fF and 3.7 kOhm, and the buffer alone still gave 47.7% duty at
  0.15 V a side at ss, 1.14 V, -40 °C.

Not covered yet
---------------

- Mismatch. No mismatch run was made, and the duty of ``clk16`` and ``clk_out`` is the figure
  most exposed to it.
- Divider and buffer noise. No ``.noise`` or jitter estimate of the chain exists yet.
- The bench drives a sine. The DCO waveform at its least swing, and the swing the amplitude
  calibration sets at each corner, are not yet in the bench.
- ``clk_out`` is held to its duty at 3.2 GHz only. At the ends of the tuning range it was not
  checked.
