Loop controller
---------------

pll_ctrl is the synthesisable controller of the loop. It runs on clk_ctl, the inverted 100 MHz reference, and captures the TDC word on its rising edge, 5 ns after each reference edge. On that same edge it decodes the word, updates the PI filter and registers the DCO bank lines, so a phase error reaches the DCO half a reference cycle after the edge that measured it. Counters of the divided clock run on clk_div, and the APB registers run on pclk, so firmware can read the status with the reference stopped.

Every output of pll_ctrl comes from a flip-flop (the synthesis test checks each output bit). The three enables share one flip-flop.

==================  ===================================================================
module              function
==================  ===================================================================
sequencer           start-up, amplitude search, divider and PFD release, states of the
                    loop, reference loss and return, calibration failure
band_search         6-step binary search of the coarse code on divided-cycle counts, and
                    the check count after the amplitude search
tdc_decode          mid-rise word from the thermometer, done and the sampled up_hold
loop_filter         PI filter from the word to the 9-bit fine code
lock_detector       lock flag and loss of lock
gain_cal            loop gain in lock and Kp for Kp·g = 0.07
drift_tracker       coarse code, ratio learning, rail steps, tracking steps and R
clock_monitor       divided-cycle count, frequency window, reference timeout, peak word,
                    fine headroom
pll_regs            APB registers, crossings of settings and status
coarse_decoder,     bank lines from the codes
fine_decoder
pll_sync            two-flop synchroniser
==================  ===================================================================

Sequence
~~~~~~~~

Counting clk_ctl edges from the first one after reset, a cold start runs as follows. The lock time in the logic bench (model of the analog side, typical, ``signoff sim signoff/pll.toml logic -j 1`` at commit ead34dd) was 22.78 to 23.33 µs over the typical cold starts, and 23.41 µs at the slow loop gain, against the 30 µs of the specification. These come from a model of the analog side without the amplitude search's frequency push and the coarse walk that follows it (pending model_tail_push), so the lock-time row is not yet measured with the band search as the chip runs it.

=================  ==========================  ===========================================
state              cycles                      action
=================  ==========================  ===========================================
StOff              1                           enables rise, presets and gains loaded,
                                               tail code 15
StWait             100                         bias and DCO start
StBand             6 × 264 + 1                 band search at tail code 15 and fine 256,
                                               divider running, PFD held
StAmp              4 × 8 (5 × 8 when every     tail code search at the band found and
                   trial reads high)           fine 256
StCheck            264 + 1                     one more count at the band found, coarse
                                               stepped one unit if more than one count off
StRestart          1                           divider in reset for one cycle, then the
                                               divider and PFD released on one edge
StAcquire          until 16 in-band words      first word dropped, acquisition gains,
                                               rail steps
StLearn            260                         ratio learning, acquisition gains
StWaitLock         until lock                  reset gains, lock window
StGainCal          65                          8 open-loop steps and the division
StTrack            -                           tracking, monitor armed
=================  ==========================  ===========================================

The state codes (STATUS bits 11:8) are StOff 0, StWait 1, StAmp 2, StBand 3, StRestart 4, StAcquire 5, StLearn 6, StWaitLock 7, StGainCal 8, StTrack 9, StPinned 10, StRefLost 11, StFail 12 and StCheck 13.

The divider and the PFD leave reset together on a clk_ctl edge, 5 ns after a reference edge, so their first edges belong to the same reference cycle. The first divided edge comes on the 16th DCO edge after the release, so the first phase error is the release delay plus up to one DCO cycle.

Every restart of the divider (StRestart after the check count or the reference's return, and a CTRL restart) holds the PFD in reset on the same edge, and both leave reset on one edge. No word is taken while the PFD is held, and the first word after a release that follows a divider restart is dropped as well. The filter, the lock detector and the monitor therefore never see the two words after a restart. The TDC's entry latches arm only once up and dn are both low after the clear, so a restart of the divider alone while up is high (the divided edge late past the capture) would leave up high until the first divided edge after the release. That conversion never starts, and it reads −9 where a positive word is due. Each of the two measures keeps such a word out of the filter on its own. A preset start releases the divider and the PFD on the first edge after reset, with no conversion before it, and drops no word.

With R known (ratio learning bypassed, or on a re-acquisition), lock may rise in StAcquire and the acquisition gains end with it. StAcquire fails after 4095 cycles, or when a rail step is needed past code 0 or 63, and StWaitLock fails after 4095 cycles. StFail holds the codes and enables until a restart. A lost lock in StGainCal or StTrack returns to StAcquire with the integrator kept.

With the fine code pinned (CTRL.pin), the sequencer holds StPinned, the integrator loads the INTEGRATOR register every cycle, and the lock detector and an armed monitor keep running. Releasing the pin returns to StAcquire.

Amplitude search
~~~~~~~~~~~~~~~~

The tail code is 15 from the first edge until the band search has ended, so the band search runs with full current. The amplitude search then runs at the band found with the fine code at 256, which is where the loop will run, because the swing grows with the tank's parallel resistance and so with frequency.

The search is a successive approximation of tail_code, MSB first. Each trial code is held for 8 cycles, swing_high passes a two-flop synchroniser, and a trial bit stays when swing_high is low. The result is the search plus one (at most 15), so the tail sits at the first code whose swing reaches the threshold. The search alone cannot tell code 0 from code 1 when every trial reads high, so in that case code 0 is tried as well, and the result is 1 if it reads low and 0 if it reads high. The +1 applies only when at least one trial read low.

Two sticky status bits record a search that ended at either end of the range, each with its own event:

- amp_high_at_zero: every trial read high, code 0 included, and the code is 0.
- amp_never_reached: no trial read high, and the code is 15.

Both clear on a restart. The tail code is not changed again until a restart.

The change of tail current pushes the frequency. After the search, the band search counts once more for 264 cycles (8 settling cycles and a 256-cycle count) at the band found. A count more than one off 256 steps the coarse code one unit towards 3.2 GHz, so a count above 257 adds a unit and a count below 255 removes one, within 0 to 63. The divider and PFD restart follows.

With the amplitude search bypassed, the band search runs at the TAIL register's code, and no check count is made. With the band search bypassed, the amplitude search runs at the coarse and integrator presets with the divider held, and the divider and PFD are released when it ends. A reference loss during the band search, the amplitude search or the check count starts the band search again with tail code 15.

TDC word
~~~~~~~~

The word is 2m − 9 half-steps, m = 0 to 10, so no word is zero. A word captured with done low is +11 when up_hold is high and −9 when it is low. Words with m = 0 or 10, or with done low, are saturated.

The input tdc_up takes up_hold from the TDC line, the PFD's up with its fall stretched beyond the line's conversion time. The PFD's up itself could not be used. For a lag just under 5 ns, up has already fallen at the capture edge and done has not yet risen, and the word would read −9 for a divided clock that is late. A divided edge that falls in the TDC clear leaves the same inputs, up, done and up_hold all low, and −9 is then right, because that edge leads the next reference edge.

m is the position of the first zero after a 3-input majority on the thermometer. One wrong bit moves m by one step at most, and not at all two or more places from the transition. We chose this over a count of ones because it is shorter on the path from the TDC to the code (below).

Loop filter
~~~~~~~~~~~

In units of 2^-12 fine LSB, with w the word or the saturated weight,

::

    I    = clamp(I + offset + Ki·w, 0, 511.0)
    fine = clamp(round(I_unclamped + 64·Kp·w), 0, 511)

The acquisition mode uses 4 Kp and 8 Ki, and gives a saturated word SATURATION.acq (42) in the integrator instead of SATURATION.weight (21). The proportional path always takes the weight of 21.

The word arrives late in the cycle. The filter therefore forms both sums for each of the 11 words it can be (m = 1 to 9, and the two saturated signs) from the registered integrator, and the word only selects. The gain terms are registered, so a change of gains, weights or mode reaches the sums one cycle after the registers take it.

==============  ===========================  ===============  ============================
quantity        format                       reset            meaning
==============  ===========================  ===============  ============================
integrator      21 bits, 12 fraction bits    256.0            fine LSB, 0 to 511.0
Kp              8 bits, 6 fraction bits      40               5/8 LSB per half-step
Ki              8 bits, 12 fraction bits     40               5/512 LSB per half-step
R               13 bits, 4 fraction bits     1096             68.5 fine LSB per unit
offset          14 bits signed, 4 fraction   -                ±R on a coarse step
means           15 bits, 6 fraction bits     -                sum of 64 fine codes
==============  ===========================  ===============  ============================

Open loop (gain calibration) holds the integrator and sets the fine code to round(I) ± 8.

Ratio learning and drift tracking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every measurement is the mean of the fine code over 64 cycles. The fine code is what the DCO receives and the loop dithers it, so its mean is the code that holds the frequency. The integrator alone settles with the PI zero, about 32 cycles under acquisition gains, and its mean was still several LSB off after the 32 settling cycles that the budget allows.

Learning takes the mean before, steps the coarse code once towards mid-range (down when the mean is 256 or more, and always inwards at code 0 or 63) with the design value from the RATIO register as the fine offset, takes the mean after 32 settling cycles, steps back with the first result as the offset, and takes the mean again. The second result is kept, because its step left only the small error of the first. Any cycle at a rail (integrator at 0 or 511.0, fine at 0 or 511) rejects the whole learning, and R keeps its value. The coarse step and its fine offset are written on the same edge.

Tracking takes contiguous 64-cycle means. A mean above 384 or below 128 steps the coarse code towards mid-range with R as the offset, and the first mean after 32 settling cycles refines R, unless a rail was touched or the result is more than R/2 from R. Drift between the two means leaves R low by its own drift over 96 cycles, about 1 LSB (1.4%) on the 1 ms ramp of 250 ppm/°C. When the step would pass code 0 or 63, the track limit flag rises and no step is made.

In StAcquire, an integrator held at one rail for 64 cycles steps the coarse code the same way.

Gain calibration
~~~~~~~~~~~~~~~~

Eight steps of 6 cycles each hold the fine code 8 LSB off the integrator, alternating in sign, starting with the slower DCO so that the words run to the longer positive side of the line. The six words of each step are weighted −5, −3, −1, 1, 3, 5 (a least-squares slope), so over the eight steps the sum is −2240 g. Kp·g = 0.07 then gives Kp = 10035 / (−sum) in 6 fraction bits, found by a 14-cycle restoring division, and Ki = Kp/64 has the same code. A sum above −40 (g below 0.018, or of the wrong sign) is rejected and the gains are kept.

The words are quantised to a TDC step. In the noiseless unit model one calibration lands within 25% of 0.07, and the mean over seven start phases within 6%. The bandwidth rows leave about a factor of two.

Lock detector
~~~~~~~~~~~~~

Lock rises on the edge after LOCK_WINDOW consecutive words within ±5 half-steps (a window of 0 acts as 1), when the sequencer allows it. Once locked, lock falls when 16 of the last 32 words are saturated. A reference timeout clears the detector at once through its reset, while clk_ctl is stopped. The sequencer holds the words invalid until the loss has cleared in the clk_ctl domain, so every flop of the detector has its reset value as its input when the clear ends.

Clock monitor and reference loss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 12-bit counter of divided cycles runs on clk_div and crosses to clk_ctl in Gray code. The band search and the frequency window take differences of the crossed count, so its latency cancels. Once armed (from StTrack on, and while pinned), the monitor counts divided cycles in windows of 1024 reference cycles and flags a count outside 1022 to 1026. clk_good is high after a good window.

On clk_div, a toggle of clk_ctl is synchronised and a counter of silent divided cycles sets the timeout on the 16th divided edge after the last clk_ctl edge. The timeout clears lock and clk_good at once, sets the reference loss and lock loss events, and aborts the window. A flop on clk_ctl that the timeout clears makes the first clk_ctl edge after the return see the loss. The sequencer then drops the words, waits for the loss to clear and two more words, restarts the divider and the PFD, and acquires again with the integrator kept. If the reference was lost during the band search, the search starts again.

The peak word is the largest magnitude of a word while armed, cleared by a write to MONITOR. The headroom warning is a fine code below 32 or above 479 while armed, or a track limit.

Registers
~~~~~~~~~

Byte addresses on a 32-bit APB bus. An unmapped address or a write to a read-only register returns pslverr.

Settings cross to clk_ctl as a bundle. Every write of a setting (all writable registers but EVENTS and IRQ_ENABLE) flips a toggle, clk_ctl copies the bundle once the toggle has passed its synchroniser, and the copy answers with the toggle's level. A setting write that comes while the one before it is still crossing waits with pready low until the answer is back in pclk, so the bundle never changes while clk_ctl copies it and firmware can write back to back. The crossing takes about three clk_ctl cycles and three pclk cycles. The restart bit of CTRL and a write to MONITOR ride with the bundle as commands and give one pulse each per write, one clk_ctl cycle after the copy.

With the reference stopped, one setting write is still taken and crosses when the reference returns. A second one waits for 255 pclk cycles and then ends with pslverr and is dropped, so that the bus cannot hang. Reads, and writes of EVENTS and IRQ_ENABLE, never wait.

Status values cross back as a snapshot that clk_ctl takes on request from pclk, which keeps the last snapshot while the reference is stopped. lock, clk_good and the timeout cross as levels, so STATUS and EVENTS read correctly with pclk alone.

=========  ============  ====  ================================================  ========
address    name          bits  fields                                            reset
=========  ============  ====  ================================================  ========
0x00       CTRL          rw    0 restart (write 1), 1 pin, 2 skip wait,          0
                               3 amplitude bypass, 4 band bypass, 5 ratio
                               bypass, 6 gain bypass, 7 tracking off,
                               9:8 acquisition mode (0 until learning ends,
                               1 never, 2 always)
0x04       STATUS        ro    0 lock, 1 clk_good, 2 timeout, 3 frequency        -
                               flag, 4 failure, 5 headroom, 6 amp_high_at_zero,
                               7 amp_never_reached, 11:8 state
0x08       EVENTS        w1c   0 lock loss, 1 reference loss, 2 frequency,       0
                               3 calibration failure, 4 headroom, 5 ratio
                               rejected, 6 gain rejected, 7 amp_high_at_zero,
                               8 amp_never_reached, 9 band limit
0x0c       IRQ_ENABLE    rw    9:0 mask of EVENTS for irq                        0x00f
0x10       COARSE        rw    5:0 preset; 21:16 active code (ro)                32
0x14       INTEGRATOR    rw    20:0 preset, fine LSB with 12 fraction bits       0x100000
0x18       FINE          ro    8:0 fine code, 20:16 last word                    -
0x1c       RATIO         rw    12:0 design value of R; 28:16 active R (ro)       1096
0x20       GAIN          rw    7:0 Kp, 15:8 Ki presets; 23:16, 31:24 active      0x2828
0x24       SATURATION    rw    5:0 weight, 13:8 acquisition integrator weight    0x2a15
0x28       LOCK_WINDOW   rw    7:0 in-band words for lock                        64
0x2c       TAIL          rw    3:0 code when bypassed; 11:8 active code (ro)     8
0x30       MONITOR       ro    11:0 last window count, 20:16 peak word;          -
                               a write of any value clears the peak
=========  ============  ====  ================================================  ========

The reset values are parameters of pll_ctrl, and the coarse, fine and tail outputs leave reset at the preset codes. The RATIO design value of 68.5 is the typical DCO run's 8.7 MHz coarse step over its 126.9 kHz fine LSB. IRQ_ENABLE is outside the parameters.

d_cosim wrapper
~~~~~~~~~~~~~~~

tb/pll_ctrl_cosim.sv wraps pll_ctrl for ngspice d_cosim with one 16-bit input vector and four output vectors of at most 32 bits, because the Icarus shim carries one 32-bit word a port. Its header gives the position of every bit. Input 14 is up_hold from the TDC line, which drives tdc_up. The register block runs on clk_ctl with presetn tied to rst_n, and every register setting is a compile-time parameter (``iverilog -P pll_ctrl_cosim.NAME=VALUE``) that becomes a reset value, so a run needs no bus cycle.

==============================================  ==========================================
parameter                                       meaning
==============================================  ==========================================
SkipWait, AmpBypass, BandBypass, RatioBypass,   CTRL bits
GainBypass, TrackOff, AcqMode, Pin
Coarse, Integrator, Ratio, Kp, Ki, SatWeight,   register presets (Integrator × 4096,
SatWeightAcq, LockWindow, Tail                  Ratio × 16)
WriteCycle, WriteAddr, WriteData                one register write whose bus cycle starts
                                                on clk_ctl edge WriteCycle (0 for none)
==============================================  ==========================================

A cold start takes the defaults. A preset start sets the five skip and bypass bits with the coarse, integrator and tail presets and LockWindow = 8. The enables rise, and the divider and PFD leave reset, on the first clk_ctl edge, and the first word is taken on the second. An open-loop step pins the fine code and writes a second INTEGRATOR value; the fine code moves six edges after WriteCycle.

In a model run with the lock window at 8 and the first phase error 20 ps (about 6 half-steps), lock rose on clk_ctl edge 13 with acquisition gains and on edge 14 without.

tests/cases/cosim_map.sp runs the wrapper in ngspice and rebuilds the codes from the output nodes at two times. tests/test_rtl.py compiles the wrapper with that deck's preset and checks the coarse code and a weighted sum of its lines, the fine code before and after the scheduled write, the debug fine code, the tail code, the word, the enables, the flags and the state, so a wrong order of the lists shows as a wrong code.

Lessons kept from the first loop: the shim garbles vectors wider than 32 bits; d_cosim outputs default to a 1 ns delay, so the decks give 50 ps; the word register takes the TDC only once the PFD is out of reset.

Benches
~~~~~~~

The logic bench (benches/logic_bench.py, signoff bench ``logic``) runs the reset test and the self-checking bench tb/pll_ctrl_tb.sv in Icarus. The bench closes the loops around tb/pll_model.sv, an event-driven model of the analog side:

- a DCO with f = f_top (1 + drift (T − 27)) (1 + push (15 − tail)) / sqrt(x), x linear in the coarse and fine codes, at the architecture's step and LSB (9.3 MHz and 125 kHz near 3.2 GHz at typical, LSB ×0.85 at slow and ×1.2 at fast), and push 0 unless a case sets it;
- a divider whose first edge after release falls on the 16th DCO edge, then every 32;
- a PFD with a 150 ps reset, a TDC of 7 ps (typical), 10 ps (slow) or 4.9 ps (fast) steps over −4 to +5 steps, whose word and done appear 0.4 ns after the stop edge, with done low when no stop came, cleared 1 to 3 ns after clk_ctl;
- TDC entry latches that arm only once up and dn are both low after the clear, so that only an up or dn edge after arming starts or stops a conversion, and a conversion that never started gives done low;
- a mark on each word, read by the bench at clk_ctl, of whether its conversion started after arming with the divider and the PFD out of reset at the clear (whole) or not (cut);
- up_hold as the PFD's up with its fall delayed by 0.6 ns;
- a swing detector as a threshold on the tail code, or stuck high or low.

Results of ``signoff sim signoff/pll.toml logic -j 1`` at commit ead34dd, all from this model:

======================  =========================================================  =========
case                    checks                                                     result
======================  =========================================================  =========
registers               reset values, write and read back, errors                  54 pass
register_writes         12 writes back to back on a 250 MHz bus: 87 wait states,   18 pass
                        12 copies, none of a bundle changed within a clk_ctl
                        cycle, 2 restarts and 2 peak clears for 2 each, every
                        setting in clk_ctl; reference stopped: first write
                        taken, second refused after 255 wait states, STATUS
                        and EVENTS served, the held write crosses on return
decode                  every m with done high, done low with both up_hold         82 pass
                        levels, a bubble, the sign of the fine code's move, the
                        divided clock late and lost (+11, integrator rises),
                        lags of 4.0 to 5.2 ns in 0.1 ns steps (all +11), a
                        divided edge 3.8, 3.0 and 2.2 ns ahead lost in the TDC
                        clear (−9)
amplitude_search        thresholds below code 0 (code 0, amp_high_at_zero),        109 pass
                        between 0 and 1, 4 and 5, 7 and 8, 14 and 15 (codes 1,
                        5, 8, 15, no flag), above 15 (15, amp_never_reached),
                        detector stuck high (0, amp_high_at_zero) and low (15,
                        amp_never_reached), status bits and events, tail 15 in
                        the wait and the band search, search at the band found
                        and fine 256, bypass (register code, no search, no
                        check count)
band_check              check count of 265 cycles at the band found, step by       11 pass
                        the count: no push (count 257, band 29 kept), 1.6% up
                        (count 261, 29 to 30), 1.6% down (count 253, 29 to 28)
cold_start_low_band     two start phases: lock ≤ 30 µs (22.97, 23.33), band, R     24 pass
                        within 3%, Kp·g within 25%, then 2100 cycles of lock,
                        no slip, clk_good, no fault event
cold_start_middle_band  the same (22.94, 22.78 µs)                                 24 pass
cold_start_high_band    the same (22.79, 22.80 µs; band 1 after the check count)   24 pass
calibration_fail        range below and above 3.2 GHz: failure state (6080 and     14 pass
                        2129 cycles after reset), no lock, event, irq
reference_loss          lock falls within 16 divided cycles (16 after the last      18 pass
                        clk_ctl edge), status read with the reference stopped,
                        events, relock (75 cycles), no frequency flag over
                        three windows
monitor_frequency       fine pinned: no flag without a step; +0.5% raises the      21 pass
                        flag (count 1030), clk_good falls, relock after
gain_calibration_slow   cold start at the slow gain (g = 0.066): lock 23.41 µs,    15 pass
                        Kp·g 0.065
gain_calibration_fast   cold start at the fast gain (g = 0.19): lock 22.91 µs,     15 pass
                        Kp·g 0.067
lock_loss               a 40 MHz jump: lock falls, event, rail steps (coarse 30    12 pass
                        to 34), relock after 611 cycles
divider_restart         16 returns of the reference at fixed pseudo-random         22 pass
                        phases: first error in the release cycle (worst 220 ps),
                        relock (worst 92 cycles)
acquisition_restart     from lock, a CTRL restart with the divided edge moved      32 pass
                        5.5, 7.0 and 9.0 ns late in the restart cycle: up high
                        on the restart edge, divider and PFD into reset on that
                        edge and out of it together on the next, no word taken
                        on the two edges after the restart, every word taken
                        in the next nine edges from a whole conversion, relock
drift_ramp              −40 to 125 °C in 1 ms at 250 ppm/°C, coarse step 10%       16 pass
                        off the learned R: lock held, no slip, 12 steps, first
                        landing −8.8%, later ≤ 1.51%, R 80.4 against 81.6, peak
                        phase error 31.3 ps
======================  =========================================================  =========

The bench printed failures = 0, cases = 17, monitor_freq_flag = 1, monitor_ref_flag = 1 and, from the reset test, reset_unknown = 0. Both simulations took 70.4 CPU seconds in that run.

The arming rule of the TDC model changed how the calibration_fail case ends. Below 3.2 GHz the DCO is 3% slow and the divided edge slips a reference cycle about every 33 cycles. In the slip cycle up is still high at the end of the clear, the latches arm only after the late divided edge resets the PFD, no start follows before the capture, and up_hold is low by then, so the word reads −9 where +11 is due. On a copy of the bench at commit ead34dd that counted the words taken, the filter took 3967 words of +11 and 128 of −9 on that side. The integrator sat at 511 between them, and each −9 took it off the rail before the 64 cycles of a rail step, so the failure came from the acquisition limit (6080 cycles) and not from the rail (2128 cycles with the level-sensitive model at commit 60a6593). Above 3.2 GHz every word was −9 and the rail ended it at 2129 cycles. A slip every 64 cycles needs a frequency error of about 1.6%, more than twice the band search's worst 23 MHz, so we left the rail rule as it is.

The decode case was also run on a copy of the bench with the up_hold stretch at 0. Lags of 4.6, 4.7 and 4.8 ns then read −9, and the loop did not lock again from the 5.2 ns lag within 600 cycles, because the wrong sign near 4.8 ns holds the phase there. The register_writes case, run on a copy with the previous register block, gave 7 failures (4 copies for 12 writes, 2 copies of a bundle that had just changed, no restart for two restart writes, and no wait state).

The reset test (tb/pll_ctrl_reset_tb.sv) holds rst_n and presetn low with the TDC, swing and bus inputs unknown, keeps the TDC unknown until the PFD leaves reset and the swing detector until the wait ends, and runs 2700 cycles of a cold start with register reads. It counts the output bits that were ever unknown. On a copy that let the word register take the TDC before the release, it counted 5.

The fault tests/faults/drift_sign.patch applies the tracker's fine offset with the wrong sign. On a copy of the tree at commit ead34dd with the patch applied, ``signoff sim signoff/pll.toml logic -j 1`` gave failures = 20, in the ramp case (lock lost, peak phase error 2601.7 ps, landing error 72.6%, R 140.88 against 74.19), the three cold starts and both gain calibration cases.

tests/test_rtl.py runs every unit bench in Icarus, the Verilator lint, the synthesis checks and the ngspice deck of the wrapper. A missing tool fails the tests.

==================  ===================================================================
unit bench          checks
==================  ===================================================================
tdc_decode_tb       every m with both done and up_hold, every single wrong bit, every
                    pattern
loop_filter_tb      hand-worked steps, both rails, then 3000 random cycles against the
                    law written directly, presets of the register and of 256.0 included
lock_detector_tb    window, invalid cycles, enable, window 0, 16 in 32, the history,
                    the asynchronous clear
band_search_tb      22 targets over the bank, check counts after pushes of −1.5%, 0 and
                    +1.5% at five targets (265 cycles, band held, step by the count),
                    checks at codes 0 and 63, both range faults, abort
gain_cal_tb         three gains at seven start phases, flat and inverted response, abort
drift_tracker_tb    learning both ways, at code 63, rail rejection, three tracking
                    steps with R refined, limit at code 0, rail step and stuck rail
clock_monitor_tb    windows of 1021 to 1027 counts, the timeout edge, return, peak,
                    headroom
pll_regs_tb         crossings both ways, one restart per write, 10 writes back to back
                    on a 333 MHz bus, events and status bits of both amplitude flags,
                    mask, irq, status with clk_ctl stopped, a held write refused after
                    255 wait states, errors
pll_ctrl_cosim_tb   every output position against pll_ctrl, reset codes, first-edge
                    release, the scheduled write
pll_ctrl_reset_tb   the reset test above
==================  ===================================================================

Synthesis and timing
~~~~~~~~~~~~~~~~~~~~

``yosys -p "read_slang rtl/*.sv --top pll_ctrl; synth -top pll_ctrl -flatten"`` gives 9765 generic cells, of which 1062 are flip-flops, with no latch and no logic loop (``check -assert``). Mapped to the kit's slow library (1.08 V, 125 °C) with the flow's Kogge-Stone adder map, it is 9268 cells and 0.135 mm², 38.5% of it flip-flops. OpenSTA on that netlist, with ideal clocks, no wires and no buffering, gives a worst path of 8.55 ns between registers (1.22 ns of slack at 10 ns) and 1.12 ns of slack on the TDC inputs taken 0.5 ns after clk_ctl falls. The flow will give the real figures.

Failures met
~~~~~~~~~~~~

- **TDC-to-code path too long.** The first filter formed the product, the sums, the clamps, the rounding and the decode after a count of ones: 21.7 ns from the TDC inputs and 20.6 ns between registers at the slow library, against about 4.5 ns and 10 ns. A latency of 1.5 cycles would have given the whole cycle, but a discrete loop model then overshot by 54% at the fast gain under acquisition gains, against 10% at half a cycle. We kept half a cycle and moved the work ahead of the word: sums for every word formed early, gain terms registered, the integrator stored clamped, the majority decode in place of the count, and the tracker's decisions registered a cycle before their step. The paths are now 9.04 ns and 3.2 ns.
- **Flop with asynchronous set and reset.** The first reference-loss flag was a flop set by the timeout and reset by rst_n; read_slang refused it ("multiple asynchronous loads"). It is now a flop cleared by the timeout whose input is the synchronised timeout, low by the time the clear ends.
- **Pinned code moved once.** A run pinned from reset moved the fine code on the first word before the sequencer reached StPinned. The pin now loads the preset on the first edge that sees it.
- **Icarus limits.** Named assignment patterns of structs, an enum in a conditional without a cast, and ``$urandom`` with an automatic seed (vvp stopped in ``free()``) failed; the code uses concatenations, if-else and a fixed linear congruential sequence. ``design`` and ``before`` are keywords.
- **Long paths after the amplitude change.** The first netlist of this version gave 12.17 ns between registers. The state decode drove 41 loads and reached the fine code through the rounding of the preset; the rounding now depends on the register alone and the sequencer's choice only selects. The next path, 12.57 ns, ran from the state decode through the coarse load that gated the tracker's offset into the filter's sums; the gate went, because every coarse load comes with a filter preset, which the filter takes first. Then take, the copy enable of the settings, drove 117 loads into the sequencer's restart; restart and peak clear now come from flops one cycle later. Last, the Gray decode of the divided count reached the check count's step at 9.69 ns; the band search now registers the count first. The worst path is 8.55 ns.
- **Calibration failure case timed out.** With the range above 3.2 GHz (about 10% fast at code 63) the integrator did not reach a rail (it stood at 206.0 when the limit came), so the failure comes from the acquisition limit, 4095 cycles after the divider restart. The longer start put that at 6080 cycles after reset, past the case's wait of 6000. The wait is now 6600 cycles. Since the TDC model's latches arm only from idle, it is the range below 3.2 GHz that ends at the limit (Benches above).
- **Lost divided edge never lost.** The first version of the decode case moved the divided edge on to 6.2 ns behind the reference. The PFD's up was then still high, so the edge reset it and the words stayed +11. The case now moves the edge ahead of the next reference edge from lock, so that it meets the PFD with up low.
- **Bench checks that were wrong.** The first check-count length in the bench counted one edge too many (266 for 265). The divider restart case first expected 20 ps, but the release falls anywhere in a DCO cycle; it now checks that the first edges are in the same reference cycle. The slip check first allowed one count of range, but the count difference spans two values when the phase crosses zero. A lock detector check passed only because the detector locked again; it now watches lock throughout. The band search check first allowed one band, but a count (12.5 MHz) and a step can put the result two bands off, as the architecture allows. The first push in the band search bench's check counts (0.6%) left the count below 255 only at some start phases; it is now 1.5%.
- **Cut conversion after a restart.** With the TDC model brought to latches that arm only from idle, we ran the acquisition_restart case on a copy of commit e0c3839 whose CTRL restart left the PFD running, a deliberate local edit that was not committed. At every lag the first word after the release was −9 from a conversion that never started, and the filter took it (failures = 12, all in that case, ``signoff sim signoff/pll.toml logic -j 1``). The sequencer of that commit already reset the PFD with the divider on every path, so no cut word reached the filter, but it took the first word after the release, and the case failed on the two-word discard alone (failures = 3, the same command at commit e0c3839). The sequencer now drops that word (commit ead34dd). With the drop in place and the PFD again left running on a copy, the case read no cut word and failed only on the reset pairing (6 failures, the bench run alone with ``+case=acquisition_restart``).
