Logic for the first closed loop
-------------------------------

pll_ctrl runs on clk_ctl, the inverted reference, and captures the TDC word 5 ns after each reference edge. On that same edge it decodes the word, updates the PI filter and registers the decoded bank lines. A phase error therefore reaches the DCO half a reference cycle after the edge that measured it. This stage holds the word decoder, the filter, the lock detector, the two bank decoders and a short start-up sequence. The band search, gain calibration, drift tracking, the monitor and the APB registers come later, and their presets are inputs for now (cfg_coarse, cfg_integrator, cfg_lock_window, cfg_loop_en, cfg_start_cycles).

Every output is a flip-flop output, and yosys (``read_slang rtl/*.sv --top pll_ctrl; synth -top pll_ctrl``) maps the design to 950 generic cells, of which 178 are flip-flops, with no latch. The gain registers fold into constants in this stage because nothing loads them yet.

The TDC word
~~~~~~~~~~~~

The decoder counts the ones of the thermometer (m) instead of looking for its first zero. A single bubble then moves the word by one step at most. The word is mid-rise, in half-steps of the TDC.

======================  ==========================
TDC state               word
======================  ==========================
done, lead = 1          +(2m + 1)
done, lead = 0          -(2m + 1)
done low                +21 or -21, sign of lead
======================  ==========================

A positive word means the reference edge came first, so the DCO is slow and the fine code must rise. There is no zero word, and the smallest words (+1 and -1) each cover one TDC step.

Filter fixed point
~~~~~~~~~~~~~~~~~~

The integrator holds fine LSBs with 12 fraction bits, which represents Ki = Kp/64 at the reset gains exactly. Both path products are formed in units of 2^-12 LSB in 24-bit signed arithmetic, which cannot overflow at full-scale words with acquisition gains.

=============  ============================  ===============  ===================
quantity       format                        reset value      meaning
=============  ============================  ===============  ===================
integrator     21 bits, 12 fraction bits     0, then preset   0 to 511.0 LSB
kp             8 bits, 6 fraction bits       40               5/8 LSB per half-step
ki             8 bits, 12 fraction bits      40               5/512 LSB per half-step
fine           9 bits                        0                0 to 511
=============  ============================  ===============  ===================

On every edge that carries a word w, the filter computes::

    I = clamp(I + Ki * w, 0, 511)
    fine = clamp(floor(I + Kp * w + 1/2), 0, 511)

The updated integrator feeds the fine code on the same edge. The acquire input shifts kp left by 2 and ki left by 3. Hold freezes the integrator but keeps the proportional path. A preset load writes the integrator, and the fine code becomes the preset rounded half up. With cfg_loop_en low the filter repeats that load on every edge, and the fine code follows cfg_integrator open loop.

Start-up sequence
~~~~~~~~~~~~~~~~~

rst_n is asynchronous. Counting clk_ctl rising edges from the first one after reset, with N = cfg_start_cycles:

==========  ========================================================================
edge        action
==========  ========================================================================
reset       enables low, div_rst high, pfd_rst_n low, codes and lock at 0
1           bias_en, dco_en and tdc_en high, coarse and integrator presets loaded
1 + N       div_rst low and pfd_rst_n high together (on edge 1 when N = 0)
2 + N on    each word drives the filter (when cfg_loop_en) and the lock detector
==========  ========================================================================

The release falls on a clk_ctl edge, 5 ns after a reference edge. The divider chain gives its first divided rising edge 16 DCO cycles (5 ns) after its reset falls. The first reference edge and the first divided edge after the release therefore meet in the same cycle. The word output only captures words once running, because the TDC inputs are undefined while the analog side starts.

Lock detector
~~~~~~~~~~~~~

Lock rises after cfg_lock_window consecutive words within ±5 half-steps (a window of 0 acts as 1). While locked, lock falls after 4 consecutive full-scale words (±21) or when 16 of the last 32 words lie beyond ±13. The history of wide words is cleared when lock rises, because the words that led up to lock would otherwise count against it.

d_cosim wrapper
~~~~~~~~~~~~~~~

tb/pll_ctrl_cosim.sv wraps pll_ctrl with one 14-bit input vector, and its header table gives the position of every bit in the d_cosim port lists. The presets are parameters, overridden at compile time with ``iverilog -P pll_ctrl_cosim.NAME=VALUE``.

================  ==================  ================================================
parameter         default             meaning
================  ==================  ================================================
Coarse            35                  cfg_coarse
Integrator        983040 (240.0)      cfg_integrator, fine LSB times 4096
IntegratorSecond  983040              replaces Integrator from edge SecondCycle on
SecondCycle       0 (never)           clk_ctl edge of the switch, counted from 1
LockWindow        64                  cfg_lock_window
LoopEn            1                   cfg_loop_en
StartCycles       2                   cfg_start_cycles
================  ==================  ================================================

An open-loop run with LoopEn = 0, Integrator = 240.0, IntegratorSecond = 280.0 and SecondCycle = 20 moved the fine code from 240 to 280 on edge 20 (205.04 ns), and the behavioural DCO from 3.200000 to 3.205000 GHz, a step of 4.9998 MHz against 40 × 125 kHz.

Behavioural loop deck
~~~~~~~~~~~~~~~~~~~~~

benches/loop_behavioural.sp closes the loop with the logic in d_cosim and a behavioural stand-in for each analog block. Every stand-in has the port list of its real block, and a transistor block replaces it by a change of one instance line. The deck sets ``.param vdd=1.2`` itself until the loop runs under sign-off, which supplies vdd.

- beh_refbuf is a steep threshold on ref_in with clk_ctl its complement.
- beh_pfd holds two master-slave flip-flops as 4 ps latches on 1 pF, with the reset sent down a 150 ps lossless line.
- beh_tdc_line integrates up minus dn (1 mV a picosecond), compares the held value with 7 ps steps over 10 stages, and clears itself from 0.5 to 2.5 ns after clk_ctl rises.
- beh_dco integrates its offset from 3.2 GHz into a phase node and outputs a sine of the total phase. It gives 3.52 GHz at code 0, 10 MHz less for every coarse unit and 125 kHz more for every fine LSB.
- beh_div_chain counts DCO rising crossings in XSPICE and takes each divided edge from the DCO waveform itself. The edge then carries no time-step error.
- beh_bias sources the tail and mirror currents when enabled.

The run folder must hold pll_ctrl_cosim.vvp, compiled from the project root::

    iverilog -g2012 -s pll_ctrl_cosim -P pll_ctrl_cosim.LockWindow=16 \
        -o RUN_FOLDER/pll_ctrl_cosim.vvp rtl/*.sv tb/pll_ctrl_cosim.sv

The presets (coarse 35, integrator 240.0) put the DCO at 3.2 GHz exactly, and ref_delay sets the reference 17.5 ps (5 half-steps) ahead of the first divided edge. The deck runs 64 reference cycles from that edge and writes the edge time, phase error, word and fine code of every cycle to loop_behavioural.dat.

=====================  ================  ================================================
figure                 behavioural run   note
=====================  ================  ================================================
locked                 1                 lock rose at 195 ns (16th word) and stayed high
cycles_count           32                worst of the first ten divided cycles
cycles_sign_ok         1                 fine 240 to 243 on the first word, error shrinks
phase_error_first_ps   17.48             from edge crossings
phase_error_tenth_ps   9.28
word_first, word_last  +5, -1            +5, +3, +1, then -1 from cycle 31
CPU time               about 18 s        41 k time points, one thread
=====================  ================  ================================================

With the reference 17.5 ps behind instead, the loop corrected the other way (first word -5, fine 237) and locked. With the word sign swapped in a copy of the RTL, the run gave locked = 0 and cycles_sign_ok = 0, and the words ran to -21. Note that the DCO sits exactly on code 240 here. From cycle 31 the phase stands still at -0.2 ps, and the integrator walks down by Ki each cycle until the code steps to 239, after the end of the run.

Tests
~~~~~

tests/test_rtl.py compiles each bench in Icarus and requires a final line with zero failures. A missing iverilog fails the tests rather than skipping them.

====================  =================================================================
bench                 checks
====================  =================================================================
tdc_decode_tb         every count 0 to 10, both signs, done low, every single bubble
loop_filter_tb        reset gains, hand-worked steps, 1000 words against a real-valued
                      model with literal gains, both rails, acquisition, hold, open loop
pll_ctrl_tb           known outputs in reset with unknown TDC inputs, the sequence,
                      first word, lock, loss on saturated and on wide words, open loop
pll_ctrl_cosim_tb     every output position of the wrapper and the second-preset edge
====================  =================================================================

We checked once, on a copy of the RTL outside the project, that the tests fail on a swapped sign of the word, of either filter path, on a doubled Kp or Ki, on wrong acquisition shifts, on a missing reset, on an off-by-one lock window or fine thermometer, and on a wrong wrapper bit map.

Failures met
~~~~~~~~~~~~

- **Outputs of d_cosim garbled.** A single 104-bit output vector came out wrong bit by bit, because the Icarus shim carries one 32-bit VPI word for each port. The wrapper now has four output vectors of at most 32 bits. The input vector has 14 bits.
- **Logic outputs 1 ns late.** d_cosim adds a default output delay of 1 ns. The deck gives it 50 ps explicitly, as it gives every bridge and gate its delays.
- **Unknown word output after reset.** pll_ctrl_tb found the word output unknown on the first edge, because the word register took the TDC inputs while the analog side was still off. The register now captures only once running.
- **PFD stand-in left a residue.** The first reset path charged an RC node from up AND dn. The node stalled at its threshold as soon as the outputs began to fall. The reset let go with up to 0.8% left on the latches, and the TDC integrated that residue into conversion errors of up to 5 ps. The reset now goes down a 150 ps lossless line and lasts a full line delay.
- **Master and slave open together.** On the reference edge both latches of a flip-flop were partly open and 0.2% leaked into the slave, which cost about 3 ps a conversion. The masters now close at 40% of the supply and the slaves open at 50%.
- **TDC integration error with the time step.** With 10 fF state nodes the charges lay near the default chgtol of 10 fC, and the local truncation error hardly limited the step. At a 40 ps maximum step the held conversion differed from a fine-step run by up to 1.7 ps. The state nodes are now 1 pF (100 pF for the integrator), the clear one-shot is digital, and reltol is 1e-4. The conversion then agrees with a run at a 10 ps maximum step and reltol 1e-6 to within 0.05 ps.
- **Singular matrix at the operating point.** The stand-ins' state capacitors had no DC path while their gates were off. Each has a 1 TΩ leak to vss.
- **Measures printed as figures.** Every meas line prints name = value, which would read as 200 figures. The measures inside the loops are sent to /dev/null, and only the figures are echoed.
