Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan and worked concrete cases through it (DR-1 to DR-9). A second reading added R2-1 to R2-3, the review of the first loop's schematic runs added DR-10 to DR-17, and the review of the signed TDC line by a discrete-time loop model added DR-18 to DR-22. A third review, of the drawn line, the model and the DCO by short runs of the project's own decks, added DR-23 to DR-31, and one fresh reviewer of the changed plan, who saw only the specification and the plan, added DR-32 to DR-35. Two proposed fixes of DR-33, a gain calibration by a closed-loop dither and a weight on the smallest words, each had one fresh reviewer who saw only the specification, the plan and the change (R4-1 onwards and R5-1 onwards); neither was adopted. The amplitude calibration, which changed the plan, had a review of its own (A-1 onwards). Every fix is part of the design, and no limit of the specification was eased to make a case pass.

The last column says whether the covering test or run is built and runs in CI, or what is still open (each open part has a row in signoff/pending).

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
     - Model bench bandwidth and phase margin rows at every corner; logic bench cases gain_calibration_slow and gain_calibration_fast.
     - built
   * - DR-2
     - A clear raised by the logic could not end before the next reference edge, so in lock every word was captured cleared and read as full scale.
     - serious
     - The TDC times its own clear, a one-shot of about 2 ns fired by clk_ctl after a hold delay, ending at least 1 ns before the next reference edge.
     - tdc bench row tdc_clear_margin at every corner; the transistor step run's words stay in range (make loop, outside CI).
     - built
   * - DR-3
     - A sign-magnitude word had a zero bin two steps wide, so the locked loop had no gain over ±10 ps at slow and a time-domain model gave 3.3 to 6.0 ps rms of jitter.
     - serious
     - Mid-rise word of ±(2m + 1) half-steps, fine LSB of at most 125 kHz, and a jitter figure that is the larger of the linear budget and a time-domain run with seeded noise.
     - Logic bench case decode over every code and both signs; model bench jitter row (linear budget and seeded noise run) at every corner.
     - built
   * - DR-4
     - Through the temperature ramp a 15% landing error of the coarse step gave a peak phase error of 40 to 51 ps at slow.
     - serious
     - R is held with four fractional bits and refined after every settled step, and the coarse step and its offset are written on the same edge.
     - Model bench ramp rows at every corner; logic bench case drift_ramp with the coarse step 10% off the learned R.
     - built
   * - DR-5
     - The transistor loop could not show lock at slow within its run, and the CPU table did not add up.
     - serious
     - A transistor step run gives the count, the sign of the correction and the model agreement at every corner, and at typical the lock flag. A settling run with behavioural oscillator and dividers gives lock at every corner. CPU times are measured.
     - Loop bench at every corner: settling run (lock_settling row, in CI) and transistor step run (12 cycles at typical, 10 at slow and fast, cut from 64 for CPU time, run by make loop outside CI and listed in signoff/pending); CPU times in the design notes.
     - settling run built (locks at typ, slow and fast); step run outside CI, every step-run row met at typ in the hand run loop_typ3 (pending)
   * - DR-6
     - A lost reference left the lock flag high, and on return the monitor flagged a frequency error that never happened.
     - serious
     - The reference timeout clears lock at once, sets the sticky loss bit and aborts the monitor window. On return two words are discarded and acquisition restarts with the integrator held.
     - Logic bench case reference_loss (monitor_reference_flag row).
     - built
   * - DR-7
     - The model was fitted only at the fine-code ends, so near mid-code it disagreed with the transistors by 20 to 35% of the step.
     - serious
     - Fit through fine codes 0, 128, 256, 384 and 511 on the bands the loop uses, and compare phase errors taken from edge crossings.
     - Model bench DCO fit with its check residual; model_agreement row at every corner.
     - fit built; agreement 4.89% at typ in the hand step run loop_typ3 (with the PFD skew applied to the model's code edges); the row is outside CI (pending)
   * - DR-8
     - The tuning range missed 3.12 GHz at the fast corner, because cap_cmim at -10% and a 2% smaller coil raise the low edge by 5 to 6%.
     - serious
     - The coarse range is 2.90 to 3.55 GHz at typical (63 units of about 16 fF, about 10 MHz a step).
     - dco bench rows at every corner; dco bench at the crossings (design notes).
     - built
   * - DR-9
     - Pull-in from a random divider phase railed the fine code for most start phases, and 69 of 369 cold starts at slow locked after 30 µs.
     - serious
     - The dividers restart on a reference edge when acquisition starts, the coarse bank steps only after the integrator has stayed at a rail for 64 cycles, and R is learned before the lock flag rises.
     - Model bench lock time over 16 start phases and three bands at every corner; logic bench cases cold_start_low_band, cold_start_middle_band, cold_start_high_band and divider_restart.
     - built
   * - R2-1
     - With the divider held in reset, a reference edge leaves up high in a PFD with no reset. A first divided edge just before a reference edge then only ends that stale pulse, and the loop sees +9.9 ns instead of -0.1 ns.
     - serious
     - The PFD has an active-low reset. The logic releases the PFD and the divider together on the rising edge of clk_ctl, mid-cycle, and the divider chain gives its first edge 5 ns later, so both first edges belong to one cycle.
     - pfd bench row pfd_reset; divider bench row divider_restart; the transistor step run starts through this release; the model carries the PFD state through the release; logic bench case divider_restart.
     - built
   * - R2-2
     - If the TDC clear started before the routed logic captured the word, every capture would read full scale. A hold delay chosen for flip-flop hold alone (0.2 ns) is less than a clock tree's insertion delay (0.6 ns).
     - serious
     - The time from clk_ctl rising to the first change of a TDC output is at least 1 ns at the fast corner. The flow will use it as the minimum input delay with propagated clocks.
     - tdc bench row tdc_clear_hold at every corner; the flow's input constraint (pending, with the flow).
     - TDC part built; flow part pending
   * - R2-3
     - Learning the coarse-to-fine ratio with an outward coarse step can rail the fine code and store R about 14% low, which the ramp then turns into a 42 to 51 ps peak at slow.
     - serious
     - Learn with the coarse step that moves the fine code towards mid-range, reject a measurement that touches a rail, and start the ramp run with the R learned by a cold start in the worst band.
     - Logic bench case drift_ramp; model bench ramp rows, started from the R of a cold start in the worst band.
     - built
   * - DR-10
     - The OR/AND start and stop gates of the first TDC line saw both PFD edges overlapping and compressed inputs below 20 ps by a gain of 0.1 to 0.2. The first bin was 22.75 ps at typ and 34.75 ps at slow against the 15 ps row.
     - serious
     - Start from up and stop from dn through identical paths, zero in mid-line by a fixed offset that tracks the step, sign from the code.
     - tdc bench rows tdc_widest_bin and tdc_narrowest_bin at every corner.
     - built
   * - DR-11
     - The stop flip-flop drove the fast cell and the arbiter clock with a 179 ps edge, so stage 0 always fired, code 0 never appeared and the locked loop worked as a bang-bang loop (every word of the typical step run was +3).
     - serious
     - Every stage sees line-like edges with no trim, and the bench fails when a code never appears.
     - tdc bench rows tdc_codes and tdc_monotonic at every corner.
     - built
   * - DR-12
     - The 0.5/0.13 µm arbiter pair decided 190 to 320 ps after the stop edge, for a threshold sigma of 6.8 ps at typ and 8.4 ps at slow.
     - serious
     - Sense-amplifier arbiter with high timing gain, sized for at most 0.9 ps.
     - The tdc_step row's 20 mismatch samples of the tdc bench at slow, on the extracted line since the line was drawn.
     - built
   * - DR-13
     - At typ the loop bench took 129 minutes on a loaded machine (267 CPU s a cycle) and kept every node (about 4.7 GB).
     - serious
     - At most 16 transistor reference cycles a corner with the preset runs, KLU and .save of the vectors read, and a settling run for lock at every corner.
     - Loop bench at every corner; CPU times in the design notes.
     - open: the whole loop now costs about 50 CPU s a simulated nanosecond, so the step run is outside CI (pending)
   * - DR-14
     - At ss, 1.14 V and -40 °C the DCO core drew 1.1 to 2.0 mA because its stack did not fit the supply.
     - serious
     - Core resized for its current and swing at both crossings, WP/WN = 1.0 from the ISF sweep, tail current set by the design. Later resized again to 150 µm NMOS and 135 µm PMOS for the start from rest (DR-26).
     - dco and isf benches at the crossings (design notes); dco_tail_code and dco_least_swing rows at every corner.
     - built
   * - DR-15
     - Trap lowers the DCO frequency by about (omega h)^2/12, so the dco bench at 50 points a cycle read about 0.1% low against the loop deck, 20 to 27 fine LSBs.
     - serious
     - The model's DCO is fitted with the measured trapezoidal offset removed, and the loop bench's model starts from the frequency measured in the loop.
     - model_agreement row at every corner (needs the step run, pending); the model's DCO fit at every corner.
     - fit built; agreement 4.89% at typ in the hand step run loop_typ3; the row is outside CI (pending)
   * - DR-16
     - At ss, 1.14 V and -40 °C the bias gave 65 µA, the DCO tail was in triode, the core swung 0.497 V differential peak, and cml2cmos latched with no clk_out edges. At ff, 1.26 V and 125 °C the core drew 5.53 mA.
     - serious
     - Switched tail units set at start-up from a swing detector (amplitude calibration), a bias that holds over corners, and divider and buffer benches driven at the DCO's least swing with the bias block's current.
     - bias rows over temperature and supply; dco_tail_code, dco_least_swing and swing detector rows; divider rows and clk_out_duty_slow_cold; crossing runs (design notes).
     - built
   * - DR-17
     - The README gave the white part of the phase noise (-123.2 dBc/Hz at typ) while the total at 1 MHz was -117.6 at typ and -115.1 at fast.
     - serious
     - The row takes the total at 1 MHz, 1/f³ part included; WP/WN from the ISF sweep.
     - isf bench row dco_phase_noise at every corner.
     - built
   * - DR-18
     - The signed line spans -4 to +5 steps, so the band search's worst error saturates it, and with plain saturated words lock took over 2000 cycles at typ.
     - serious
     - Saturated codes weighed as ±21, and ±42 in the integrator during acquisition; acquisition gains until ratio learning ends; divider restart on reference return.
     - Model bench lock-time row at every corner; logic bench cold-start cases.
     - built
   * - DR-19
     - One coarse unit saturates the line, so ratio learning gave R 8 to 16% low, and a 12% landing error gave 57 ps (typ) and 149 ps (fast) in the ramp.
     - serious
     - The coarse unit is stepped together with the design-value fine offset from the DCO fit, so the loop sees only the residual.
     - Model bench ramp rows at every corner; logic bench case drift_ramp.
     - built
   * - DR-20
     - With no stop edge the code stays at m = 0 and decoded as -9 where +11 was needed.
     - serious
     - A flop in the TDC samples up at capture (up_hold); done low decodes as +11 with up high and -9 with up low.
     - Logic bench case decode with the divided clock late and lost; tdc bench row tdc_late_sign at every corner.
     - built
   * - DR-21
     - The ±13 lock rule could never fire on the signed word, and loss rested on 4 saturated cycles, which gain calibration at fast reaches.
     - serious
     - Loss after 16 saturated words in 32; saturated codes weighed as ±21.
     - Logic bench cases lock_loss, gain_calibration_slow and gain_calibration_fast, drift_ramp.
     - built
   * - DR-22
     - A 16-word lock window plus a register cycle cannot show lock in a 10 to 16 cycle run.
     - serious
     - The transistor step run sets the lock window register to 8 and runs 12 cycles.
     - lock_transistors_typ row.
     - built in the bench; the step run is outside CI (pending)
   * - DR-23
     - The entry latches were level-sensitive, so a start latch whose up was still high at the end of the clear fired there and the line timed the divided edge against the end of the clear. At typ a divided edge 7.12 ns late read -1 where +11 was needed and 7.25 ns read +3 (schematic), and 7.28 ns read 0001111100 on the drawn line: a second lock point near 7.2 ns of lag. The late sweep covered only 1 to 6 ns.
     - serious
     - The latches arm only once up and dn are both low after the clear, and a conversion that never armed decodes from up's level at capture, as a late edge does.
     - tdc bench late sweep from 1 to 9.9 ns, in steps of at most 20 ps across the end of the clear, with the thermometer check (tdc_late_sign, tdc_monotonic) at every corner on the drawn line.
     - built and in CI; lags from about 9 ns (8.32 ns at slow) reach the PFD while it is still in its own reset and read -9, so tdc_late_sign is open (pending)
   * - DR-24
     - In lock every word of the model's noise run was ±1 (detector error 0.87 ps rms against a 2.9 ps half-step), so the detector is bang-bang, but bandwidth and phase margin came from Kp·g = 0.07 by formula and read 1.46 to 1.48 MHz at every corner. The run's own transfer was 0.13 to 0.15 times the linear one from 0.1 to 1 MHz and 1.8 to 4.5 times from 1 to 10 MHz.
     - serious
     - The model takes the detector's small-signal gain from its noise run (the quantiser's describing function for the run's measured statistics) and computes bandwidth and margin with it and with the Kp that gain calibration wrote, read from the logic. Two single-tone runs near the -3 dB point check it.
     - Model bench bandwidth and phase-margin rows at every corner; describing-function unit test.
     - built and in CI; the bandwidth misses at every corner (3.50, 4.15 and 4.29 MHz) and the acquisition margin at fast (35.2°), and the probe tones do not confirm the describing function at typ and fast, because the integer fine code steps a whole LSB at each flip of the word whatever Kp is (R5-1); the row must be read from the measured transfer (pending bandwidth, phase_margin)
   * - DR-25
     - At typ and fine code 256 the DCO moves -12.6 MHz over -40 to 125 °C (99 fine LSB), and the tracker steps only past codes 128 and 384, so no ramp of the model stepped the coarse bank.
     - serious
     - The ramp starts from a landing 40 fine codes inside the threshold that the drift moves toward, and a reverse ramp from 40 codes inside the other; the ramp rows take the worse ramp.
     - Model bench rows ramp_coarse_steps, ramp slips, lock held and peak error at every corner.
     - built and in CI; one coarse step in every ramp at every corner
   * - DR-26
     - Every DCO bench kicked the coil with 60 to 90 mV. From 2 mV at ss, 1.14 V and -40 °C with tail code 15 the envelope decayed 0.5% a cycle in band 48 and 2.8% in band 63.
     - serious
     - The core was resized so that it starts from rest in every band.
     - dco bench start-up from 1 mV in bands 0, 32 and 63 (dco_startup) at every corner; crossing runs at slow-cold and at fast-hot with 1.14 V.
     - built and in CI; starts in 8 to 28 cycles at the corners and 10 to 48 at the crossings
   * - DR-27
     - At tail code 11 at slow-cold the tail node sat at 0.046 to 0.125 V and the fixed tail device gave 45 to 72% of its mirrored current, so the amplitude search set the current by headroom.
     - serious
     - The same resize leaves the tail in saturation at slow-cold. The dco bench prints the tail's delivered share and its least voltage.
     - dco bench rows and crossing runs; dco_symmetry row.
     - open: the tail delivers 0.706 of its current with 0.092 V across it at slow-cold (pending dco_tail_headroom), and \|Γdc\|/Γrms now misses at typ and fast (pending dco_symmetry)
   * - DR-28
     - The notes put half the whole loop's time points on the dac_bridge outputs from a 2 ns comparison that holds every bridge's start. A study deck shows the bridges add well under 1%, so the cost is in the transistors, and the transistor step run (with five rows) stays out of CI.
     - serious
     - Measure the cost by block over a steady window and cut it until the step run fits CI at every corner.
     - Step-run rows in CI.
     - open (pending lock_transistors_typ and the other step-run rows)
   * - DR-29
     - pytest.approx keeps an absolute tolerance of 1e-12, which is 1 ps on a figure in seconds, so some asserts cannot fail.
     - serious
     - No absolute tolerance on figures in seconds, and each model test shown to fail on a factor of 2.
     - Unit tests of the model.
     - open (pending model_test_tolerance)
   * - DR-30
     - The spur figure is mostly window leakage: an ideal FM of the same LSB read in the same window gives -67.7 dBc against the reported -64.0 dBc, and the half-reference tone is never reported.
     - minor
     - Eight periods of the pattern, both sidebands, and the half-reference tone printed beside the reference spur.
     - spur bench.
     - open (pending spur_window)
   * - DR-31
     - make failed on a fresh clone (no GDS before make layout), notes cited run folders outside the repository, and some claims were stale.
     - minor
     - The main job depends on the layout, runs are named by command, corner and commit, and every arbiter's threshold is printed from the mismatch samples.
     - Review of the notes.
     - run folders replaced by command, corner and commit, and make draws the layout first; arbiter thresholds not yet printed (pending arbiter_thresholds)
   * - DR-32
     - The plan's CPU table gives 400 to 540 CPU minutes with the step runs, and eight workers run at 1.7 to 2.3 times the idle rate, so a 12-cycle typical step run alone takes 75 to 100 minutes of CI.
     - serious
     - Aim at about 1,500 CPU s a corner idle for the step run, start it first, and plan on loaded rates.
     - CI's own time.
     - open (pending lock_transistors_typ)
   * - DR-33
     - Gain calibration's ±8 LSB steps run through the linear bins, so they measure the large-signal gain, while the locked loop has the bang-bang gain, about 2.7 times larger at typ.
     - serious
     - The bandwidth is measured (DR-24). Gain calibration must then measure the locked small-signal gain, for example by correlating the words with a small known fine-code dither, and the acquisition gains must follow it.
     - Model bench bandwidth row at every corner.
     - open: a calibration by a closed-loop dither read the locked gain within 4 to 12%, but the loop did not change, for the reason of R5-1, and the slower integrator lost lock in the ramp at slow (R4-1); it was reverted, as was a 3/8 weight on the ±1 words. A proportional step finer than the fine LSB is needed (pending bandwidth)
   * - DR-34
     - Tones at the detector must stay near 0.2 ps against 0.87 ps of noise, tones run together add their variances, and ±0.25 dB near the corner needs about 0.8 ms a tone.
     - minor
     - One tone at a time, a few tenths of a ps at the detector, at least 0.8 ms each, as the check of the describing-function result.
     - Model bench tone runs (notes).
     - built; the tones' figures are in the design notes (loop model)
   * - DR-35
     - With the latches arming only from idle, a restart of the dividers alone while up is high gives a conversion that never arms and reads -9 where a positive word is due.
     - serious
     - The dividers and the PFD restart together, and the sequencer drops the first word after the release, so the two words after a restart never reach the filter. The current RTL already restarted both; it used the first word after the release.
     - Logic bench case acquisition_restart, shown failing on a local copy whose restart leaves the PFD running.
     - built
   * - R4-1
     - Review of the proposed dither calibration with 2 Kp and 4 Ki in acquisition: Kp·g = 0.07 with the locked gain lowers the large-signal gains 2.5 to 2.8 times, so a 250 ppm/°C ramp with a 3% landing error saturates 32 of 32 words at fast in the reviewer's model.
     - serious
     - Change not adopted. The model bench on commit 45f9040 lost lock in both ramps at slow, with 45.1 ps of peak error.
     - Model bench ramp rows at every corner.
     - change reverted
   * - R4-2
     - A calibration that overlaps a drift ramp reads the gain off the quantiser's threshold and sets Kp up to 159/64 (13.4 MHz at slow, 200 ppm/°C).
     - serious
     - Change not adopted.
     - None needed while gain calibration keeps its open-loop steps.
     - change reverted
   * - R4-3 to R4-6
     - Acquisition at 2 Kp and 4 Ki takes up to 582 cycles at slow; the acquisition margins were taken from the detector error at the old gains; the closed loop biases the first calibration by +7 to +24%; no bound on the measured gain.
     - minor
     - Change not adopted.
     - None.
     - change reverted
   * - R5-1
     - Review of the proposed 3/8 weight on the ±1 words: the fine code is a whole number, and in lock the integrator settles where its rounding flips with the word, so every flip steps the code by one LSB while 2 Kp is under one LSB. At fast the code sequence is the same with and without the weight, and the locked loop stays near 4.3 MHz.
     - serious
     - Change not adopted. The model bench on commit 5a25c1e confirmed it: probe tones of +2.4 to +3.1 dB at 1.85 to 1.9 MHz at typ and fast, where the describing function gave -4.5 dB. The locked bandwidth needs a proportional step finer than the fine LSB.
     - Model bench probe tones at every corner.
     - open (pending bandwidth, phase_margin)
   * - R5-2
     - The ±1 words give the integrator 3/8 of their value, so a 250 ppm/°C ramp needs the error at the +1/+3 boundary and the mean lag rises to about 7 ps; the plan's lag under 1 ps does not hold even without the weight.
     - minor
     - Change not adopted. The model bench on commit 5a25c1e gave 41.2 ps of ramp peak error at slow against 40.
     - Model bench ramp rows at every corner.
     - change reverted
   * - R5-3
     - An arithmetic shift of 3 times the gain term rounds toward minus infinity, so the ±1 terms differ by one unit.
     - minor
     - Change not adopted.
     - None.
     - change reverted
   * - A-1
     - The tail code is searched once. Estimated from single devices: an ss die searched at 1.26 V and 125 °C and then run at 1.14 V and -40 °C would starve its tail and swing 0.23 to 0.29 V a side, under the 0.30 V that the divider and clk_out buffer are designed for.
     - serious
     - None needed on the schematic: the core of that time (WP = WN = 140 µm) fitted the supply. Searched at ss, 1.26 V, 125 °C the code is 7 (0.410 V a side); the same code at 1.14 V and -40 °C gives 0.368 V a side and 2.42 mA. Searched at ss, 1.14 V, 125 °C the code is 10, and at -40 °C it gives 0.416 V.
     - Amplitude trials at the other temperature and supply with the searched code (run outside CI, design notes); dco_least_swing row at every corner; clk_out_duty_slow_cold row.
     - run by hand on the 140 µm core, not rerun on the resized core; no bench row yet (pending amplitude_hold_bench)
   * - A-2
     - At ff and 125 °C the headroom above the common mode is 0.43 to 0.45 V, so a threshold at the detector's lower limit (0.68) gives 0.29 to 0.30 V a side, at the divider's floor.
     - serious
     - The searched swing is measured at that crossing and the divider and buffer are driven at the least swing.
     - dco bench at fast, 125 °C and 1.14 V (crossing, design notes); dco_least_swing row at every corner.
     - crossing run
   * - A-3
     - The loop model's DCO has no tail code, so the push of the amplitude search on the frequency and the check count's coarse step are never exercised by the lock-time sweep.
     - serious
     - Fit the model's DCO over the tail code (code 15 for the band search and the searched code after it) and model swing_high from the fitted swing.
     - Model cold starts with the push; logic bench cases amplitude_search and band_check (built) cover the logic's side.
     - open (pending model_tail_push)
   * - A-4
     - After a search at -40 °C the core runs closer to clipping at 125 °C, and the NMOS side has less headroom than the PMOS side that the detector measures.
     - minor
     - Recorded; the isf and dco rows at 125 °C are run with the code searched at 125 °C.
     - Amplitude trials at 125 °C with the code searched at -40 °C (fast corner, design notes).
     - recorded
   * - A-5
     - The check count accepts a count of 255 to 257, so the frequency error at acquisition can reach about 25 MHz against the 23 MHz that the acquisition case was sized for.
     - minor
     - Recorded; the model's lock time starts from the band search's own error.
     - Model lock-time row at every corner.
     - recorded
   * - A-6
     - The sequencer's restart is not defined for the sticky amplitude bits, and a reference loss during the amplitude search is not seen while the divider is held.
     - minor
     - Recorded for the register and sequencer descriptions.
     - Logic bench case reference_loss (reference lost during acquisition only).
     - recorded
