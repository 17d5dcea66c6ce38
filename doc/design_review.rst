Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan and worked concrete cases through it. Every finding below was judged serious. Each fix is part of the architecture, and no limit of the specification was eased to make a case pass. A second reading of the plan added three cases (R2-1 to R2-3), which were checked against the blocks as they were built.

The last column says whether the covering test or run exists in the project now (built) or comes with a later part (to come, listed in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 30 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-1
     - The bandwidth was read at the crossover of the proportional path. The closed-loop -3 dB point lies 1.3 to 1.9 times higher, so with Kp = 1 and Ki = 1/32 the fast corner reaches 3.8 to 5.9 MHz, over the 3.2 MHz limit.
     - serious
     - Reset gains Kp = 5/8 and Ki = Kp/64. In lock, gain calibration sets Kp·g = 0.07 (about 1.5 MHz at every corner). The model computes the bandwidth from the closed-loop response.
     - Model bench bandwidth and phase margin at every corner; logic bench gain-calibration case; crossing runs.
     - reset gains built; model and calibration to come
   * - DR-2
     - A clear raised by the logic could not end before the next reference edge, so in lock every word was captured cleared and read as full scale.
     - serious
     - The TDC times its own clear, a one-shot of about 2 ns fired by clk_ctl after a hold delay, ending at least 1 ns before the next reference edge.
     - TDC bench prints the clear-to-edge margin at every corner; the transistor step run shows words in range.
     - clear built; the tdc bench is written but left out of CI for its cost (signoff/pending)
   * - DR-3
     - A sign-magnitude word had a zero bin two steps wide, so the locked loop had no gain over ±10 ps at slow and a time-domain model gave 3.3 to 6.0 ps rms of jitter.
     - serious
     - Mid-rise word of ±(2m + 1) half-steps, fine LSB of at most 125 kHz, and a jitter figure that is the larger of the linear budget and a time-domain run with seeded noise.
     - Logic test of the decode over every code and both signs; model jitter run.
     - decode test built; jitter run to come
   * - DR-4
     - Through the temperature ramp a 15% landing error of the coarse step gave a peak phase error of 40 to 51 ps at slow.
     - serious
     - R is held with four fractional bits and refined after every settled step, and the coarse step and its offset are written on the same edge.
     - Model ramp at every corner; logic bench ramp case with the coarse step ±10% off the learned R.
     - to come
   * - DR-5
     - The transistor loop could not show lock at slow within its run, and the CPU table did not add up.
     - serious
     - A 64-cycle transistor step run started in lock at every corner gives the count, the sign of the correction and the model agreement, and at typical the lock flag with a 16-cycle window. A settling run with behavioural oscillator and dividers gives lock at every corner. CPU times are measured.
     - Transistor step run at every corner, 22 cycles at typical with the lock flag and 10 at slow and fast (built, cut from 64 for CPU time and listed); settling run (to come); measured CPU times in the design notes.
     - step run built; settling run to come
   * - DR-6
     - A lost reference left the lock flag high, and on return the monitor flagged a frequency error that never happened.
     - serious
     - The reference timeout clears lock at once, sets the sticky loss bit and aborts the monitor window. On return two words are discarded and acquisition restarts with the integrator held.
     - Logic bench case with the reference lost and returned.
     - to come
   * - DR-7
     - The model was fitted only at the fine-code ends, so near mid-code it disagreed with the transistors by 20 to 35% of the step.
     - serious
     - Fit through fine codes 0, 128, 256, 384 and 511 on the bands the loop uses, and compare phase errors taken from edge crossings.
     - Model agreement row at every corner.
     - to come
   * - DR-8
     - The tuning range missed 3.12 GHz at the fast corner, because cap_cmim at -10% and a 2% smaller coil raise the low edge by 5 to 6%.
     - serious
     - The coarse range is 2.90 to 3.55 GHz at typical (63 units of about 16 fF, about 10 MHz a step).
     - DCO bench rows at every corner and at the crossings.
     - built
   * - DR-9
     - Pull-in from a random divider phase railed the fine code for most start phases, and 69 of 369 cold starts at slow locked after 30 µs.
     - serious
     - The dividers restart on a reference edge when acquisition starts, the coarse bank steps only after the integrator has stayed at a rail for 64 cycles, and R is learned before the lock flag rises.
     - Model lock time over 16 start phases and three bands at every corner; logic bench cold-start cases.
     - divider restart built; the rest to come
   * - R2-1
     - With the divider held in reset, a reference edge leaves up high in a PFD with no reset. A first divided edge just before a reference edge then only ends that stale pulse, and the loop sees +9.9 ns instead of -0.1 ns.
     - serious
     - The PFD has an active-low reset. The logic releases the PFD and the divider together on the rising edge of clk_ctl, mid-cycle, and the divider chain gives its first edge 5 ns later, so both first edges belong to one cycle.
     - PFD bench reset case; divider bench restart count; the transistor step run starts through this release. The model's PFD state comes with the model.
     - built, model part to come
   * - R2-2
     - If the TDC clear started before the routed logic captured the word, every capture would read full scale. A hold delay chosen for flip-flop hold alone (0.2 ns) is less than a clock tree's insertion delay (0.6 ns).
     - serious
     - The time from clk_ctl rising to the first change of a TDC output is at least 1 ns at the fast corner. The flow will use it as the minimum input delay with propagated clocks.
     - TDC bench figure hold_ns at every corner; the flow's input constraint.
     - to come: the hold delay is three kit delay cells, the bench is left out of CI, and the flow is not built
   * - R2-3
     - Learning the coarse-to-fine ratio with an outward coarse step can rail the fine code and store R about 14% low, which the ramp then turns into a 42 to 51 ps peak at slow.
     - serious
     - Learn with the coarse step that moves the fine code towards mid-range, reject a measurement that touches a rail, and start the ramp run with the R learned by a cold start in the worst band.
     - Logic bench learning case in the worst band; model ramp from a learned R.
     - to come
