# pll_ctrl: the modulator's accumulators missed fb_clk's period at the slow library

A quick timing run of pll_ctrl outside the flow (Yosys and abc to the slow sky130hd library, ss at 100 °C and 1.60 V, then OpenROAD's global placement, `repair_design` and `repair_timing` with `flow/pll_ctrl.sdc`) left the worst fb_clk path at 15.4 ns against a period of 4.23 ns, and 17.5 ns in a second run. The path ran through mash111's three 20-bit accumulators, which are chained within one cycle (sum1, then sum2 from sum1, then sum3 from sum2). The adders came out as ripple chains of majority gates at about 0.67 ns a bit, and with the flow's own abc speed script the modulator alone still needed 12.5 ns.

Pipelining the three stages alone was not enough, since one 20-bit adder took 7.4 ns in the same run, and 10-bit parts left 4.13 ns against 3.92. mash111 now has a PIPELINED parameter, which pll_ctrl sets. Each accumulator is cut into five 4-bit parts, and each part runs one edge behind the part that hands it a carry and one behind the part of the stage before that hands it a residue. The carries and the integer part are lined up again at the end. The ratio sequence is exactly the single-cycle one seven edges later (`PIPELINE_EDGES` in `coiquad/mash.py`), word changes and dither included, so the single-cycle build stays the reference and the d_cosim benches keep it. The same quick run then met fb_clk with no slack to spare (0.00 ns, a 4-bit carry chain), without a clock tree or the flow's derate.

On the ref_clk side the first run also found a half-cycle path from the Gray count sampled on the falling edge through its conversion into the lock detector. The converted count is now registered on the rising edge, and ref_clk then met with 3.5 ns to spare.
