backbeat-tank datasheet
=======================

backbeat-tank is an integer-N all-digital PLL on IHP SG13G2 that makes 3.2 GHz from a 100 MHz reference (N = 32) with sg13_lv devices at 1.2 V ±5% from −40 to 125 °C. Every figure below names the bench that made it and its source. The TDC line is drawn, and every bench that includes it simulates its extraction (capacitance only); the other blocks are schematics with wire-load estimates. Model figures come from the loop model fitted to those block runs at each corner. Figures not met and parts not built are listed in ``signoff/pending``.

The corners are those of the specification: typ (tt, 1.2 V, 27 °C, coil 1.0 nH), slow (ss, 1.14 V, 125 °C, wcs passives, coil ×1.02) and fast (ff, 1.26 V, −40 °C, bcs passives, coil ×0.98). The figures come from ``signoff sim signoff/pll.toml BENCH --corner C`` runs of this release, one thread each; the run folders are named in the design notes.

Oscillator
----------

From the dco bench (``signoff sim signoff/pll.toml dco --corner C -j 1``, core of commit 1f73b12: 150 µm NMOS and 135 µm PMOS pairs). Each run finds the band and the tail code as the sequencer does (band probes at tail code 15, then the amplitude search at that band) and measures every band at that tail code. It also starts the core from 1 mV on the coil at tail code 15 in bands 0, 32 and 63, with the swing detector beside it, and counts the cycles until swing_high rises.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typ
     - slow
     - fast
   * - lowest frequency (GHz)
     - ≤ 3.12
     - 2.924
     - 2.801
     - 3.056
   * - highest frequency (GHz)
     - ≥ 3.28
     - 3.556
     - 3.419
     - 3.701
   * - least overlap of adjacent bands (MHz)
     - ≥ 0
     - 51.2
     - 33.6
     - 71.2
   * - least fine span (%)
     - ≥ 1
     - 1.96
     - 1.43
     - 2.52
   * - tail code from the amplitude search
     - 1 to 14
     - 3
     - 5
     - 1
   * - least swing a side over the bands (V)
     - ≥ 0.30
     - 0.333
     - 0.304
     - 0.342
   * - start from 1 mV, cycles to swing_high in bands 0, 32, 63 (at most 300)
     - 
     - 11, 12, 13
     - 17, 21, 28
     - 8, 8, 9
   * - tail's delivered share of its mirrored current, least over the bands
     -
     - 0.918
     - 0.834
     - 1.019
   * - least tail voltage (V)
     -
     - 0.274
     - 0.179
     - 0.386

From the isf bench, an estimate from simulated sensitivities (kicks of both signs) and ngspice ``.noise`` densities. ngspice has no periodic noise analysis, so this is not a simulated phase noise.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typ
     - slow
     - fast
   * - phase noise at 1 MHz, 1/f³ part included (dBc/Hz)
     - ≤ −110
     - −114.45
     - −114.39
     - −114.93
   * - \|Γdc\| / Γrms
     - ≤ 0.2
     - 0.209 (unmet, pending)
     - 0.188
     - 0.220 (unmet, pending)

The reference spur from the spur bench (the fine code toggled across its largest carry every 10 ns, commit 1f73b12) is −62.4 dBc at typ, −62.6 dBc at slow and −61.2 dBc at fast, against a limit of −40 dBc and a stretch goal of −45 dBc.

At the crossings (slow at −40 °C, and fast at 125 °C and 1.14 V) the core starts from 1 mV in 23 to 48 and 10 to 12 cycles, and every dco row holds. At slow and −40 °C the tail delivers 0.706 of its mirrored current with 0.092 V across it, so it is not yet in saturation there (pending). The wider pairs that give the start-up raised \|Γdc\|/Γrms, and no sizing run holds both rows (design notes, DCO).

The swing detector trips at 0.744, 0.713 and 0.769 of the headroom above the tank's common mode at typ, slow and fast (swing_det bench, limits 0.68 to 0.82).

TDC
---

From the tdc bench on the extracted line (``signoff sim signoff/pll.toml tdc --corner C --samples 0`` on commit 1d78d2f): one run of the whole line a corner, driven through the PFD, with every code edge bisected to 0.625 ps, and a sweep of late divided edges from 1 to 9.9 ns. The entry latches arm only once up and dn are both low after the clear, so no conversion starts from a level.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typ
     - slow
     - fast
   * - widest bin (ps)
     - ≤ 15
     - 5.63
     - 7.50
     - 4.38
   * - narrowest bin (ps)
     - ≥ 2
     - 5.00
     - 6.82
     - 3.75
   * - zero, edge of q4 (ps)
     -
     - −23.44
     - −34.69
     - −15.94
   * - clear hold after clk_ctl (ns)
     - ≥ 1
     - 2.30
     - 3.32
     - 1.65
   * - clear end to the next reference edge (ns)
     - ≥ 1
     - 2.34
     - 1.15
     - 3.09
   * - late lags that read -9 (of those swept)
     - 0
     - 3 of 76 (unmet)
     - 55 of 88 (unmet)
     - 2 of 69 (unmet)
   * - first such lag (ns)
     -
     - 9.00
     - 8.32
     - 9.50

Every count 0 to 10 appears and the edges rise over both signs at every corner. Every late word is a thermometer code, and every late lag decodes as the reference leading except those whose next reference edge reaches the PFD while it is still in its own reset: that edge raises no up, the line never starts, and the word reads -9. This sets in from 9.00 ns of lag at typ, 8.32 ns at slow and 9.50 ns at fast, so the late-sign row is unmet and pending. It is not a lock point, because the word is positive below that lag and negative above it. A shorter PFD reset path would move it later, but no PFD whose reset pulse meets its 150 ps floor can raise up for a reference edge that comes less than that after the divided edge.

The specification's 20 mismatch samples at slow gave a widest bin of 8.24 to 12.10 ps in the clean-clone CI run on commit a586b44. The zero (the edge of q4) lies 15.9 to 34.7 ps below zero input on the extracted line, mostly because the dn riser to the arming gate carries 5.3 fF more wiring than up (design notes, TDC line layout). The loop locks on the line's own zero, so this is a static phase offset of the divided clock, and the bins and the range about the lock point are unchanged. Driven alone through kit AND gates from 50 Ω sources (``alone`` bench of ``signoff/tdc_line.toml``), the drawn line's widest bin at slow is 7.76 ps, and its edges differ from the PFD-driven bench's by −0.23 to +0.62 ps.

Loop model
----------

From the model bench: the Verilog-A DCO and TDC fitted at each corner to that corner's block runs, the controller RTL in d_cosim, the loop equations and the noise budget.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typ
     - slow
     - fast
   * - jitter, 10 kHz to 40 MHz (ps rms)
     - ≤ 1.5
     - 0.624
     - 0.572
     - 0.492
   * - closed-loop bandwidth with the locked detector gain (MHz)
     - 0.8 to 3.2
     - 3.50 (unmet)
     - 4.15 (unmet)
     - 4.29 (unmet)
   * - phase margin, least of calibrated, reset and acquisition gains (°)
     - ≥ 45
     - 47.5
     - 60.5
     - 35.2 (unmet)
   * - lock time, worst of 16 phases in 3 bands (µs); model without the amplitude search's frequency push and coarse walk (pending model_tail_push), so not yet measured with the band search as the chip runs it
     - ≤ 30
     - 23.2
     - 23.7
     - 23.0
   * - ramps −40 to 125 °C and back in 1 ms, slips (worse ramp)
     - 0
     - 0
     - 0
     - 0
   * - ramps, lock held (worse ramp)
     - 1
     - 1
     - 1
     - 1
   * - ramps, peak phase error (ps, worse ramp)
     - ≤ 40
     - 11.17
     - 16.39
     - 13.26
   * - coarse steps, ramp with fewer
     - ≥ 1
     - 1
     - 1
     - 1

The figures are from ``signoff sim signoff/pll.toml model --corner C -j 1`` on commit 905e3ef (seed 1). Random jitter is an estimate from simulated sensitivities and device noise: the larger of the linear budget and a run with seeded noise, never a noiseless run. In lock every word is ±1 half-step, so the bandwidth and margin use the detector's describing function for the locked error that each noise run measures (2.5 to 2.8 times the gain through the linear bins) and the Kp and Ki read back from the logic. With it the bandwidth misses its row at every corner, and the acquisition gains leave 35.2° at fast. Gain calibration still sets Kp from the slope of ±8 LSB steps, which runs through the linear bins, so it does not yet set the locked bandwidth. Both rows are pending. Each ramp starts from a landing 40 fine codes inside the tracking threshold that its drift moves toward, and each steps the coarse bank once.

Closed loop
-----------

The settling run (loop bench, every corner in CI) has the DCO and dividers behavioural and fitted at the corner, and the refbuf, PFD and TDC line (its extraction) as transistors with the controller in d_cosim. It starts twelve half-steps and four fine LSBs off and must hold the lock flag for 64 cycles.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - lock flag raised and held 64 cycles
     - 1
     - 1
     - 1
   * - lock after the divider release (µs)
     - 0.205
     - 0.225
     - 0.215

The transistor step run (loop bench with ``LOOP_STEP_RUN=1``, ``make loop``) has every analog block as transistors. It costs about 50 CPU s a simulated nanosecond and runs outside CI; its rows are on the pending list.

.. list-table::
   :header-rows: 1

   * - figure (typ, hand run loop_typ3, 13 cycles, lock window 8)
     - limit
     - value
   * - DCO cycles in each of the first ten reference cycles
     - 32
     - 32
   * - first corrections reduce the phase error
     - 1
     - 1
   * - lock flag raised and held
     - 1
     - 1, at 127 ns
   * - total power of the analog blocks (mW)
     - ≤ 90
     - 10.5
   * - model against transistors, rms difference (% of the step)
     - ≤ 20
     - 4.9

The phase error falls from 17.8 ps to −10.6 ps in eight cycles and stays there, and the words go from +9 half-steps to −1. The model's step run from the same state, with its code edges moved by the PFD skew measured in the loop, follows it within 1.5 ps. These rows come from a hand run outside CI (``make loop``), because the whole loop on transistors costs about an hour of one thread at typical.

With the TDC line drawn, the step run was made again on its extraction at every corner (design notes, step runs on the drawn TDC line). Every corner counts 32 DCO cycles in each of the first ten reference cycles, the first fine move has the sign of the error, and the loop crosses to its lock point within three cycles. At typ the lock flag rises at 127.2 ns and holds, and the analog blocks draw 10.47 mW. Against the model, with the step taken from the lock point and recomputed from the runs' printed cycle errors, the rms difference is 2.5% at typ, 11.6% at slow and 1.1% at fast.

Blocks
------

From the block benches at typ, slow and fast.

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
   * - refbuf
     - delay ref_in to ref (ps)
     - 83
     - 102
     - 68
   * - pfd
     - reset pulse (ps), at least 150
     - 280
     - 390
     - 198
   * - divider
     - clk_out duty into 200 fF (%), 45 to 55
     - 50.26
     - 49.84
     - 50.01
   * - divider
     - divider and buffer power (mW)
     - 2.41
     - 1.98
     - 2.88
   * - divider
     - clk_out buffer power into 200 fF (mW)
     - 2.63
     - 2.16
     - 3.04
   * - bias
     - least and largest output over −40 to 125 °C and 1.14 to 1.26 V (µA), 90 to 110
     - 96.8 to 102.2
     - 93.1 to 99.4
     - 101.5 to 109.2
   * - bias
     - settling after enable (ns), at most 1000
     - 149
     - 154
     - 136

At the crossings (slow at −40 °C, and fast at 125 °C and 1.14 V) every row of the refbuf, pfd, divider and swing_det benches holds: clk_out duty 48.98% and 50.38%, PFD reset pulse 384 and 247 ps, detector threshold 0.730 and 0.749 of the headroom.

Area
----

The TDC line is 421.94 µm by 55.62 µm, 23,466 µm² (``tdc_line.area_um2`` from ``signoff run signoff/tdc_line.toml`` on commit 1d78d2f), with 544 devices after LVS merges fingers. The cell is 1.08 µm taller than before the arming latch was added. No other block is drawn. The controller's area waits for its OpenROAD flow.

.. image:: tdc_line_layout.png
   :width: 100%
