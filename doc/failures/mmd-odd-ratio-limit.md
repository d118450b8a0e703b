# mmd: every ratio counted only to 1.1 GHz at ss

The divider bench used to find its highest count frequency at ratio 8 alone, which reached 2.4 GHz at ss. Ratio 8 sets no program bit in cells 0 to 2, so it never exercises the path that limits the other ratios. With every ratio from 5 to 20 in one run, the chain as built counted right up to 1.1 GHz at ss (125 C, 1.71 V) and 1.5 GHz at tt. At 1.2 GHz at ss it gave an interval of 9 followed by 4 on the step from the reset ratio 8 to 5. A railed vctrl takes the ring well past that.

The cause was the one-period path of the chain. At every clk edge where cell 0's output rises, cell 1 registers its modulus output on that same output, and cell 0 must see the result at the next clk edge. Two cell delays (clk to cell 0's output, then cell 1's modulus register) and a setup time must fit in one clk cycle, and cell 0's output node also carried cell 1's whole clock load.

We moved the modulus registers of cells 1 and 2 one clock up. Cell 0's modulus input now comes from a register on clk that samples q1 and mod2 at every edge, and cell 1's from a register on q0 that samples q2 and mod3 (forced high when cell 2 is parked). Their inputs only change after the edge that starts the next cell's cycle, so at the edge cell 0 looks at, the register holds what cell 1 would have registered. The one-cycle path is then one register and a setup time. Each cell's output is buffered again, so that its state node carries only its own gates, because the path through the next cell now has two clk cycles or more.

A first version also fed the output register from the new clk register. That failed at 1.0 GHz at ss with the same 9 and 4, because the new register goes high as soon as q1 and mod2 agree, which is up to one q0 period earlier than cell 1's own register did. The ratio register then loaded the new program bits before cell 0 had made the last swallow decision of the cycle. The divider output is now taken from cell 0's own modulus output through a buffer, which rises at exactly that decision, so the output register is no longer needed. The fb_clk high time is one clk cycle instead of two or three.

The divider bench now counts every ratio right up to 3.0 GHz at tt, 2.35 GHz at ss and 3.4 GHz at ff, with no wrong interval in its 800 MHz sequence. The divider draws 0.35 mW at 800 MHz and tt (ratio 16), against 0.30 mW before, and its clock load stays near 24 fF. At the slow and cold crossing (ss models, -40 C, 1.71 V) the limit is 1.75 GHz, and the first wrong interval above it is one at ratio 8. That is still short of the 1.8 GHz planned for a ring at the v2i limit, and the one-cycle loops inside cell 0 are the next to size.
