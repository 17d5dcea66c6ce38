backbeat-tank datasheet
=======================

backbeat-tank is an integer-N all-digital PLL on IHP SG13G2 that makes 3.2 GHz from a 100 MHz reference (N = 32) with sg13_lv devices at 1.2 V ±5% from −40 to 125 °C. Every figure below names the run that made it and its source. In this release every figure is a schematic figure: no block is drawn yet, so there is no extracted figure and no area. Figures that no run has made yet are listed in ``signoff/pending`` and marked "not measured" here.

The corners are those of the specification: typ (tt, 1.2 V, 27 °C, coil 1.0 nH), slow (ss, 1.14 V, 125 °C, wcs passives, coil ×1.02) and fast (ff, 1.26 V, −40 °C, bcs passives, coil ×0.98).

Oscillator
----------

From the dco bench (``signoff sim signoff/pll.toml dco --corner CORNER``), schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typ
     - slow
     - fast
   * - lowest frequency (GHz)
     - ≤ 3.12
     - 2.909
     - 2.777
     - 3.047
   * - highest frequency (GHz)
     - ≥ 3.28
     - 3.531
     - 3.386
     - 3.684
   * - least overlap of adjacent bands (MHz)
     - ≥ 0
     - 45.9
     - 31.1
     - 66.6
   * - least fine span (%)
     - ≥ 1
     - 1.79
     - 1.35
     - 2.38
   * - fine LSB near 3.2 GHz (kHz)
     -
     - 126.9
     - 104.0
     - 157.6
   * - core power (mW)
     -
     - 4.38
     - 3.74
     - 4.75

From the isf bench (``model/isf_bench.py``), an estimate from simulated sensitivities and ngspice ``.noise`` densities, schematic. ngspice has no periodic noise analysis, so these are not simulated phase noise.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typ
     - slow
     - fast
   * - phase noise at 1 MHz, white part (dBc/Hz)
     - ≤ −110
     - −123.2
     - −122.5
     - −123.4
   * - phase noise at 1 MHz with the 1/f³ part (dBc/Hz)
     -
     - −117.6
     - −121.9
     - −115.1
   * - \|Γdc\| / Γrms
     - ≤ 0.2
     - 0.080
     - 0.030
     - 0.111
   * - 1/f³ corner (kHz)
     -
     - 2620
     - 133
     - 5870

The reference spur comes from the spur bench (DCO with the fine code toggled across its largest carry every 10 ns), schematic: −64.2 dBc at typ, −64.6 dBc at slow and −62.1 dBc at fast, against a limit of −40 dBc and a stretch goal of −45 dBc. The bench keeps the band nearest 3.2 GHz at typical (band 30) at every corner, so the carrier moves with the corner.

Loop
----

From the loop bench (``benches/loop.py``), every analog block as transistors and the controller RTL in d_cosim, schematic, from ``signoff sim signoff/pll.toml loop --corner C`` runs of this release. The step run starts in lock with a 17.5 ps phase error and runs 22 reference cycles at typ and 10 at slow and fast.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - preset coarse code
     - 30
     - 14
     - 47
   * - preset fine code for 3.2 GHz
     - 346.0
     - 248.3
     - 274.1
   * - fine LSB near the preset (kHz)
     - 125.8
     - 104.5
     - 156.3
   * - DCO cycles in each of the first ten reference cycles
     - 32
     - 32
     - 32
   * - phase error, first cycle to cycle 10 (ps)
     - 17.4 to 10.3
     - 17.5 to 7.8
     - 17.5 to 9.0
   * - first corrections reduce the phase error
     - 1
     - 1
     - 1
   * - lock flag raised and held
     - 1, at 167 ns
     - not run
     - not run
   * - total power of the analog blocks (mW)
     - 9.8
     - not run
     - not run

At typ the phase error falls by about 0.8 ps a cycle to 0.6 ps at cycle 22, while the fine code sits 2 LSB above its preset. This is the proportional path at its reset gain (word 3 times 5/8). The integral path adds about 0.03 LSB a cycle and moves the code by one step at cycle 21. The lock flag rises after the 16-cycle window fills and stays up to the end of the run.

The model figures (jitter, bandwidth, phase margin, lock time and the temperature ramp) are not measured yet, because the loop model is not built. The linear budget of the architecture gives 0.75 ps rms of jitter inside the IP at the worst corner, against a limit of 1.5 ps, but that is a plan figure and no run has made it.

Blocks
------

Schematic figures from the block benches at typ, slow and fast.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - typ
     - slow
     - fast
   * - refbuf
     - power (µW), limit 300
     - 39.6
     - 32.6
     - 54.4
   * - pfd
     - reset pulse (ps), at least 150
     - 278
     - 391
     - 197
   * - divider
     - clk_out duty (%), 45 to 55
     - 50.56
     - 50.48
     - 50.46
   * - divider
     - divider and buffer power (mW)
     - 2.02
     - 1.69
     - 2.32
   * - divider
     - clk_out buffer power into 200 fF (mW)
     - 2.12
     - 1.72
     - 2.43
   * - bias
     - output current (µA)
     - 100.2
     - 124.6
     - 88.6
   * - bias
     - settling after enable (ns), at most 1000
     - 264
     - 319
     - 208

Area
----

No block is drawn yet, so no area is reported.
