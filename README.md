# backbeat-tank

backbeat-tank is an integer-N all-digital PLL on IHP SG13G2 (sg13_lv devices, 1.2 V ±5%, −40 to 125 °C). It clocks the cores of a many-core accelerator at 3.2 GHz from a 100 MHz reference (N = 32), and its controller tells firmware whether the clock is still good.

A complementary LC DCO runs at 3.2 GHz with a 6-bit thermometer coarse bank of cap_cmim units, a 9-bit MOS-varactor fine bank and a tail of switched current units. At start-up the sequencer sets the tail code from a swing detector, so that the swing is set by the design and not by the supply headroom. A CML divide-by-2 and four TSPC halvers give the divided clock, which a PFD compares with the buffered reference. A 10-stage signed vernier TDC with sense-amplifier arbiters measures the PFD pulse, and the controller in SystemVerilog (sequencer, band search, amplitude search, PI filter, gain calibration, drift tracker, lock detector, clock monitor and APB registers) writes the fine bank every reference cycle.

```
 ref_in ─ refbuf ─┬─ ref ─────────────┐
                  └─ clk_ctl ─────────┼──────────────────────────────┐
                                     PFD ─ up/dn ─ TDC ─ q, done ─ pll_ctrl (SystemVerilog, 100 MHz, APB)
          ┌──────────── div ─────────┘                              │ coarse[62:0], fine, tail[3:0], enables
   TSPC ÷2 ×4 ─ cml2cmos ─ CML ÷2 ─┐                  swing_high ───┤
                                    ├──── DCO core + tail + coarse + fine + coil ── swing_det
              clk_out ─ cml2cmos ───┘        bias feeds the DCO tail, the CML stages and the buffers
```

## Results

Every figure names the bench that made it and its source: the drawn TDC line's extraction (capacitance only), the schematic of the blocks not drawn, or the loop model fitted to those runs. The figures are from `signoff sim signoff/pll.toml BENCH --corner C` runs of this release's circuits and benches, one thread each; the run folders are named in the design notes. Figures not yet met are listed in `signoff/pending`.

| figure | limit | typ | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | ≤ 3.12 | 2.924 | 2.801 | 3.056 | dco (commit 1f73b12) | schematic |
| DCO highest frequency (GHz) | ≥ 3.28 | 3.556 | 3.419 | 3.701 | dco (commit 1f73b12) | schematic |
| least band overlap (MHz) | ≥ 0 | 51.2 | 33.6 | 71.2 | dco (commit 1f73b12) | schematic |
| least fine span (%) | ≥ 1 | 1.96 | 1.43 | 2.52 | dco (commit 1f73b12) | schematic |
| tail code from the amplitude search | 1 to 14 | 3 | 5 | 1 | dco (commit 1f73b12) | schematic |
| least DCO swing a side (V) | ≥ 0.30 | 0.333 | 0.304 | 0.342 | dco (commit 1f73b12) | schematic |
| DCO starts from 1 mV in bands 0, 32 and 63 within 300 cycles | 1 | 1 (11 to 13 cycles) | 1 (17 to 28) | 1 (8 to 9) | dco (commit 1f73b12) | schematic |
| DCO phase noise at 1 MHz, 1/f³ part included (dBc/Hz) | ≤ −110 | −114.5 | −114.4 | −114.9 | isf (commit 1f73b12) | schematic, estimate from .noise and the ISF |
| \|Γdc\| / Γrms | ≤ 0.2 | **0.209, unmet** | 0.188 | **0.220, unmet** | isf (commit 1f73b12) | schematic |
| reference spur (dBc) | ≤ −40 | −62.4 | −62.6 | −61.2 | spur (commit 1f73b12) | schematic |
| TDC widest bin (ps) | ≤ 15 | 5.63 | 7.50 | 4.38 | tdc (commit 1d78d2f) | extracted |
| TDC narrowest bin (ps) | ≥ 2 | 5.00 | 6.82 | 3.75 | tdc (commit 1d78d2f) | extracted |
| TDC zero against zero input (ps) | | −23.4 | −34.7 | −15.9 | tdc (commit 1d78d2f) | extracted |
| TDC clear hold (ns) | ≥ 1 | 2.30 | 3.32 | 1.65 | tdc (commit 1d78d2f) | extracted |
| TDC clear end to the next reference edge (ns) | ≥ 1 | 2.34 | 1.15 | 3.09 | tdc (commit 1d78d2f) | extracted |
| late divided edges 1 to 9.9 ns that decode as the reference leading | all | **all but 3 of 76, unmet** | **all but 55 of 88, unmet** | **all but 2 of 69, unmet** | tdc (commit 1d78d2f) | extracted; every failing lag is one whose next reference edge reaches the PFD in its own reset (from 9.00, 8.32 and 9.50 ns) |
| TDC widest bin at slow under mismatch (ps) | ≤ 15 | | 12.10 worst of 20 (8.24 to 12.10), clean-clone CI run on a586b44 | | tdc | extracted |
| TDC line driven alone through kit gates, widest bin (ps) | ≤ 15 | | 7.76 | | alone of signoff/tdc_line.toml (commit 1d78d2f) | extracted |
| TDC line area (µm²) | | 23466 (421.94 × 55.62 µm) | | | signoff run signoff/tdc_line.toml (commit 1d78d2f) | drawn |
| jitter, 10 kHz to 40 MHz (ps rms) | ≤ 1.5 | 0.624 | 0.572 | 0.492 | model (commit 905e3ef) | model |
| closed-loop bandwidth, locked detector gain (MHz) | 0.8 to 3.2 | **3.50, unmet** | **4.15, unmet** | **4.29, unmet** | model (commit 905e3ef) | model |
| phase margin, least of calibrated, reset and acquisition gains (°) | ≥ 45 | 47.5 | 60.5 | **35.2, unmet** | model (commit 905e3ef) | model |
| lock time, worst of 48 cold starts (µs) | ≤ 30 | 23.2 | 23.7 | 23.0 | model (commit 905e3ef) | model without the amplitude search's frequency push and coarse walk (pending model_tail_push), so not yet measured with the band search as the chip runs it |
| ramp −40 to 125 °C in 1 ms and back, worse ramp: slips, lock held, peak error (ps) | 0, 1, ≤ 40 | 0, 1, 11.2 | 0, 1, 16.4 | 0, 1, 13.3 | model (commit 905e3ef) | model |
| coarse steps in the ramp with fewer | ≥ 1 | 1 | 1 | 1 | model (commit 905e3ef) | model |
| settling run locks and holds 64 cycles | 1 | 1 | 1 | 1 | loop | extracted TDC line, other blocks schematic, with a fitted behavioural DCO and dividers |
| lock flag raised and held, whole loop on transistors | 1 | 1 (hand run on the drawn line, lock at 127.2 ns) | | | loop (make loop, outside CI) | extracted TDC line, other blocks schematic |
| DCO cycles in each of the first ten reference cycles | 32 | 32 | 32 | 32 | loop (make loop, hand runs outside CI) | extracted TDC line, other blocks schematic |
| model against transistors, rms phase error difference (% of the step from the lock point) | ≤ 20 | 2.5 | 11.6 | 1.1 | loop (make loop, hand runs outside CI, recomputed from their cycle errors; design notes) | extracted TDC line and model |
| total power, typical (mW) | ≤ 90 | 10.5 (hand run on the drawn line) | | | loop (make loop, outside CI) | extracted TDC line, other blocks schematic |
| controller cases, failures | 0 | 0 of 16 | | | logic | RTL |

In lock every word of the model's noise run is ±1 half-step, so the model takes the detector's small-signal gain from the describing function of the locked error that the run measures, and gain calibration, which reads the slope of ±8 LSB steps through the linear bins, leaves the locked loop 2.5 to 2.8 times faster than it was set for. Two changes were tried and reverted: a 3/8 weight on the ±1 words (commit 5a25c1e) and a gain calibration that reads the locked gain with a closed-loop dither (commit 45f9040). Both brought the describing-function figure to 1.2 to 1.5 MHz, but the model's probe tones show the locked loop unchanged, because each flip of the word steps the integer fine code by a whole LSB while 2 Kp is under one LSB, and both slowed the ramp's recovery at slow past the 40 ps row. The bandwidth and phase-margin rows stay pending until the proportional path has a step finer than the fine LSB (design notes, loop model, attempts at the locked bandwidth).

The whole loop on transistors now costs about 50 CPU s a simulated nanosecond, so its step run is outside CI and its rows are on the pending list with the hand runs above; the reasons are in the design notes (closed loop on transistors).

The datasheet (`doc/datasheet.rst`) has the block figures, and `signoff/pending` lists every figure not yet met and every part not yet built. The design notes (`doc/design_notes.rst`) keep each design failure with its cause and fix and the CPU time of each bench, and `doc/design_review.rst` the review of the plan and of its later changes.

## Using it

The project needs these tools on the PATH, which the machine image provides: `signoff` (the project's sign-off command), ngspice 45 with XSPICE d_cosim, OpenVAF, Icarus Verilog, Verilator, Yosys, KLayout, Magic and Netgen (which signoff runs for DRC, LVS and extraction), and the IHP SG13G2 PDK under `$PDK_ROOT`, with `PDK=ihp-sg13g2`.

| command | what it does | time on eight cores |
|---|---|---|
| `make setup` | installs the Python packages (numpy, scipy, pytest, matplotlib) | about a minute |
| `make` | the loop model's cold start at the typical corner, band search to lock, with its figures | 3 to 5 minutes |
| `make test` | the unit tests, the layout, then `signoff run` on `signoff/pll.toml` on every core and, beside it on one thread, `signoff/tdc_line.toml` (about six minutes) | 60 to 100 minutes on eight cores (clean-clone runs took 82, 74, 60 and, with the drawn TDC line on commit d2895a9 beside three other long runs, 89 minutes; the run on commit a586b44, with the late sweep and the probe runs, took 98 minutes, and the run on commit 1307673, with pll.toml on every core, about 101 minutes, both over the 90 aimed at, because the tdc bench's full-line runs start after its 20 mismatch samples and the model and loop runs) |
| `make loop CORNER=typ` | the closed loop on transistors at one corner, with its settling run and the model's step run | about 2.5 hours at typical |
| `make BENCH CORNER=slow` | one bench at one corner (dco, isf, spur, swing_det, tdc, refbuf, pfd, divider, bias, model, logic) | 1 to 25 minutes |
| `make crossings` | each block's bench at slow and −40 °C, and at fast, 125 °C and 1.14 V (outside CI) | about an hour |
| `make layout` | draws the TDC line into `build/gds/tdc_line.gds` (KLayout) | seconds |
| `make layout-plot` | redraws `doc/tdc_line_layout.png` from the GDS | seconds |
| `make plots` | redraws the plots in `doc/` | |

`make test` is the test command that CI runs (`.ci/run` installs what it needs and calls it). `signoff` is the project's sign-off tool: it runs every bench at the typical, slow and fast corners and holds each figure to the specification's limit. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which CI prints first.

`make swaps` is kept from the first loop but still drives the first-stage controller and the old TDC line, so it fails on this release's line (listed in `signoff/pending`).

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE, and the analog top `pll_analog` |
| benches/ | ngspice decks and the command benches that drive them |
| rtl/ | the controller in SystemVerilog, one module a file |
| tb/ | SystemVerilog testbenches, the behavioural model of the analog side and the d_cosim wrapper |
| model/ | the loop model (Verilog-A DCO and TDC, fits, loop equations, noise budget, settling and agreement runs) and the ISF analysis |
| layout/ | the KLayout script that draws the TDC line |
| signoff/ | the sign-off configuration, the drawn TDC line's configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests and the deliberate test bugs (tests/faults) |
| doc/ | design notes, the design review table, the datasheet and plots |
