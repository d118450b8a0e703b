# mmd: the faster divider counted 31 in the loop at tt

A faster divider was built to count every ratio from 5 to 20 up to 1.2 times the ring at the v2i limit: its modulus registers moved one clock up, the cell outputs were buffered, and fb_clk was taken from cell 0's modulus output. In the divider bench it counted every ratio right up to 3.0 GHz at tt, 2.35 GHz at ss and 3.4 GHz at ff, and at ss the loop bench locked with it and counted all eight intervals right.

In the loop bench at tt, though, the transistor cycles' free run (pump off, ratio lines held at 15 by the modulator in reset and after it) gave fb_clk edges at 41.9 and 82.7 ns, 31 ring cycles apart, where 15 were due. The divider had started from the operating point of the `pll_core` decks, solved with the loop's presets, and stayed in a state that counts the longest ratio. Its divider bench starts from its own operating point and never met that state.

The divider of the first loop was put back, so the transistor cycles run again at every corner, and the runaway limit (odd ratios to about 1.1 GHz at ss) is open again. The next attempt must start the faster divider from the loop's own operating point, or give its modulus registers a defined state after power-up.
