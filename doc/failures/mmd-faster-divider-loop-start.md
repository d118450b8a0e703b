# mmd: the faster divider counted 31 in the loop at tt

A faster divider was built to count every ratio from 5 to 20 up to 1.2 times the ring at the v2i limit: its modulus registers moved one clock up, the cell outputs were buffered, and fb_clk was taken from cell 0's modulus output. In the divider bench it counted every ratio right up to 3.0 GHz at tt, 2.35 GHz at ss and 3.4 GHz at ff, and at ss the loop bench locked with it and counted all eight intervals right.

In the loop bench at tt, though, the transistor cycles' free run (pump off, ratio lines held at 15 by the modulator in reset and after it) gave fb_clk edges at 41.9 and 82.7 ns, 31 ring cycles apart, where 15 were due. The divider had started from the operating point of the `pll_core` decks, solved with the loop's presets, and stayed in a state that counts the longest ratio. Its divider bench starts from its own operating point and never met that state.

The divider of the first loop was put back, so the transistor cycles run again at every corner, and the runaway limit (odd ratios to about 1.1 GHz at ss) is open again. The next attempt must start the faster divider from the loop's own operating point, or give its modulus registers a defined state after power-up.

## Second attempt: the ratio register at rest

The faster divider was put back and the loop bench rerun at tt. It gave the same edges (41.86 and 82.66 ns, then nothing more in 90 ns), so the free run found only two feedback edges after the modulator's release and the bench stopped. A deck of the divider and retime alone, started from the loop's `core_state.inc` node voltages with a clock from 3 ns at the ring's 1.315 ns period, gave the same picture for 26 CPU s: 31 clk cycles to the first fb_clk edge, 31 to the second, and 15 from then on.

The chain's cells were not the cause. In the operating point all five ratio registers and both enable registers held q high, so the divider stood at ratio 31 with cells 2 and 3 enabled, while the ratio lines read 0 (the modulator's bridge before its first event). An operating point solved with the divider clock still leaves each register's storage node on its keeper alone, and the solver's stepping brings that node up from ground, so q comes out high. The first output edge loads the program bits, but the enables follow them one divider cycle later, and the cells make the swallow decisions of an interval during the interval before. The stale ratio therefore counts up to the first fb_clk edge and once more after it. A zero-delay model of the chain from 20,000 random states of cells, modulus registers, ratio and enables agreed: every state counted right from the second interval after the first output edge.

A wrong interval right after the first fb_clk edge cannot be ruled out for this divider, because that interval is set by whatever the registers held before the clock started, and the block has no reset input. What can be chosen is which state a register at rest takes. Each ratio and enable register now stores the complement of its bit, with an inverter on each side, so the same rest state reads as ratio 4 with cells 2 and 3 parked, the shortest count and a state the chain reaches in normal use. From the loop's operating point the divider deck then gave a first edge after 5 clk cycles, 4 to the next, and 15 from then on.

With that change the loop bench at tt found its clearing edges within the first 45 ns free run and counted all eight intervals right. The loop counts from the third fb_clk edge after the release, so one interval at the stale ratio is already allowed for. The divider bench now also starts one run from registers forced to ratio 31 with both enables set, and checks that every interval after the first fb_clk edge counts 15.

The divider bench, now at 25 steps a clk cycle, counts every ratio right up to 3.0 GHz at tt, 2.35 GHz at ss and 3.6 GHz at ff, with no wrong interval in its 800 MHz sequence and none after the first fb_clk edge from the stale start. At 800 MHz and ratio 16 the divider draws 0.34 mW at tt, against 0.30 mW for the divider of the first loop. In the loop bench the transistor cycles counted all eight intervals right at tt and at ss.
