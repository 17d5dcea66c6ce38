# backbeat-tank

backbeat-tank is an integer-N all-digital PLL on IHP SG13G2 (sg13_lv devices, 1.2 V ±5%, −40 to 125 °C). It clocks the cores of a many-core accelerator at 3.2 GHz from a 100 MHz reference (N = 32), and its controller tells firmware whether the clock is still good.

A complementary LC DCO, sized by its impulse sensitivity function, runs at 3.2 GHz with a 6-bit thermometer coarse bank of cap_cmim units and a 9-bit MOS-varactor fine bank. A CML divide-by-2 and four TSPC halvers give the divided clock, which a PFD compares with the buffered reference. A 10-stage vernier TDC with StrongARM arbiters measures the PFD pulse, and a PI filter in SystemVerilog writes the fine bank every reference cycle.

```
 ref_in ─ refbuf ─┬─ ref ─────────────┐
                  └─ clk_ctl ─────────┼───────────────────────────┐
                                     PFD ─ up/dn ─ TDC ─ word ─ pll_ctrl (SystemVerilog, 100 MHz)
          ┌──────────── div ─────────┘                           │ coarse_th[62:0], fine, enables
   TSPC ÷2 ×4 ─ cml2cmos ─ CML ÷2 ─┐                             │
                                    ├──── DCO core + coarse + fine + coil
              clk_out ─ cml2cmos ───┘        bias (rppd mirrors) feeds the DCO tail, CML and buffers
```

## Results

Each figure names the run that made it and whether it comes from the schematic, the model or an extracted layout. Figures not yet measured are listed in `signoff/pending`.

| figure | limit | typ | slow | fast | run | source |
|---|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | ≤ 3.12 | 2.909 | 2.777 | 3.047 | dco bench | schematic |
| DCO highest frequency (GHz) | ≥ 3.28 | 3.531 | 3.386 | 3.684 | dco bench | schematic |
| least band overlap (MHz) | ≥ 0 | 45.9 | 31.1 | 66.6 | dco bench | schematic |
| least fine span (%) | ≥ 1 | 1.79 | 1.35 | 2.38 | dco bench | schematic |
| DCO phase noise at 1 MHz (dBc/Hz) | ≤ −110 | −123.2 | −122.5 | −123.4 | isf bench, estimate from .noise | schematic |
| \|Γdc\| / Γrms | ≤ 0.2 | 0.080 | 0.030 | 0.111 | isf bench | schematic |
| reference spur (dBc) | ≤ −40 | −64.2 | −64.6 | −62.1 | spur bench | schematic |
| DCO cycles in each of the first ten reference cycles | 32 | 32 | 32 | 32 | loop bench, transistor step run | schematic |
| first corrections reduce the phase error | 1 | 1 | 1 | 1 | loop bench, transistor step run | schematic |
| lock flag raised and held, typical | 1 | 1 (at 167 ns) | | | loop bench, 22-cycle transistor step run | schematic |
| total power, typical (mW) | ≤ 90 | 9.8 | | | loop bench, transistor step run, last 8 cycles | schematic |
| jitter, bandwidth, phase margin, lock time, ramp | see the specification | not measured | | | loop model, not built yet | model |
| TDC step at slow, extracted (ps) | ≤ 15 | | not measured | | TDC line not drawn yet | extracted |

The loop figures come from `signoff sim signoff/pll.toml loop --corner C` runs of this release's circuits and loop bench. In the transistor step run at typ the phase error falls from 17.4 ps to 0.6 ps over 22 reference cycles, and the lock flag rises 167 ns into the run (about 15 reference cycles after the first divided edge) and stays up (plot in `doc/lock_transient.png`); at slow and fast it falls from 17.5 ps to 7.8 and 9.0 ps over ten cycles. The behavioural loop with refbuf, pfd, tdc_line, bias and div_chain swapped in one at a time for their transistor blocks locks at every stage, with a count of 32 and the right sign (`make swaps`, typical, schematic, figures in the design notes).

The datasheet (`doc/datasheet.rst`) has the block figures, and `signoff/pending` lists every figure not yet met and every part not yet built. The design notes (`doc/design_notes.rst`) keep each design failure with its cause and fix, and `doc/design_review.rst` the review of the plan.


## Using it

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45 with XSPICE d_cosim, Icarus Verilog, Yosys, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python 3 needs numpy, scipy, pytest and matplotlib.

| command | what it does |
|---|---|
| `make` | simulates the closed loop on transistors at the typical corner and prints its figures |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make BENCH CORNER=slow` | runs one bench (dco, isf, spur, refbuf, pfd, divider, bias, loop) at one corner |
| `make swaps` | runs the behavioural loop with the transistor blocks swapped in one at a time (typical corner, outside CI) |
| `make plots` | redraws the plots in `doc/` from fresh runs |

`make test` is the test command that CI runs. `signoff` is the project's sign-off: it runs every bench at the typical, slow and fast corners and holds each figure to the specification's limit. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which CI prints.

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE, and the analog top `pll_analog` |
| benches/ | ngspice decks and the command benches that drive them |
| rtl/ | the controller in SystemVerilog |
| tb/ | SystemVerilog testbenches and the d_cosim wrapper |
| model/ | the ISF analysis |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests |
| doc/ | design notes, the design review table, the datasheet and plots |
