TDC line
--------

The vernier line is ten stages of a slow cell and a fast cell, each two inverters at twice the minimum length. The fast cell is 1.5 times wider, and the slow cell carries a 2.2 µm gate load on its middle node, which sets the step. At each stage a StrongARM latch is clocked by the stop line and takes the same node as its reference input, so it decides which of the two rising edges is ahead when its tail turns on. An SR latch of kit NAND gates keeps the decision after the latch precharges. A mutex of two kit NAND gates gives lead, and done is the stop step at the end of the fast line.

Start and stop are the OR and the AND of up and dn. Each passes one OR and one AND (the AND with its inputs tied, and the OR likewise), so the two gate delays appear in both paths, and each then clocks a kit flip-flop that holds a step until the clear. A clear one-shot of kit delay cells, fired by clk_ctl, resets the flip-flops and, through a reset transistor on every stage, both lines at once.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

* **Stop pulse shrank to nothing.** The first cut sent the PFD's AND pulse (about 200 ps) down the fast line. The pulse narrowed by about 30 ps a stage and died at the fifth stage, so the later arbiters never fired and done never rose. Fix: start and stop are held as steps by two identical kit flip-flops until the clear.
* **Fast line slower than the slow line.** With the StrongARM tail (2 µm) on every fast node and equal inverters, the fast stage took 153 ps against 133 ps for the slow one. Fix: a 1 µm tail, a 0.5 µm input pair, and a fast cell 1.5 times wider than the slow cell.
* **AND slower than OR.** The kit AND2 rose 40 ps after the OR2 for the same input edge, which added 40 ps to every interval. Fix: each path passes one OR and one AND.
* **Latches not cleared.** With the lines reset only through their own inputs, the falling edge took 1.3 ns to reach the last stage, after the clear had ended, so the later latches were set again by still-evaluating arbiters. Fix: a reset transistor on every stage output, driven by the inverted clear.
* **Arbiter sampling offset.** A StrongARM clocked by the stop and comparing the start node with its complement decided "start ahead" for starts up to about 60 ps late. Taking the stop node itself as the reference input and delaying the start by a gate load (3.8 µm) brought the zero of the line near zero input.

The line is not linear yet near zero. In the typical run of the quick bench in the run folder (not a project bench), inputs from 0 to ±20 ps all read m = 1, and the step is about 7.5 ps from 30 to 75 ps, where the line saturates. A loop locked in this flat region works as a bang-bang loop with words of ±3, inside the lock window. The tdc bench gives the figures at each corner.
