# pll_ctrl: the modulator's accumulators miss fb_clk's period at the slow library

A quick timing run of pll_ctrl outside the flow (Yosys and abc to the slow sky130hd library, ss at 100 °C and 1.60 V, then OpenROAD's global placement, `repair_design` and `repair_timing` with `flow/pll_ctrl.sdc`) left the worst fb_clk path at 15.4 ns against a period of 4.23 ns (17.5 ns in a second run after the changes below). The path runs through mash111's three 20-bit accumulators, which are chained within one cycle (sum1, then sum2 from sum1, then sum3 from sum2), and the adders came out as ripple chains of majority gates at about 0.7 ns a bit. Even the longest fb_clk period in lock (6.25 ns, ratio 5 at 800 MHz) is far shorter.

Faster adders alone cannot close it, since three chained 20-bit additions with the carry recombination need well over 5 ns at that library. The fix is a pipelined MASH 1-1-1, in which each stage adds the previous stage's registered residue and the carries are delayed to match. It shapes the noise alike but gives another sequence, so `coiquad/mash.py`, its tests and the d_cosim bench must change with it. That has not been done, and the flow's slow-corner rows cannot pass until it is.

On the ref_clk side the same run found a half-cycle path from the Gray count sampled on the falling edge through its conversion into the lock detector. The converted count is now registered on the rising edge.
