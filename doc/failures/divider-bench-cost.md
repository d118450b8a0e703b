# divider bench: over three CPU-minutes a corner

On commit a1dcc2c the divider bench cost 495 CPU-s at tt (`make divider`, schematic), and 491, 435 and 570 at tt, ss and ff in the CI run of 049ca2c. Most of it went to the counting limit: five bisection runs, each through the whole sequence of ratios 5 to 20 (about 260 clk cycles with its lead-in) at 25 steps a cycle, and a settle run at most clocks. A power run and a start run at 800 MHz came on top. The aim is about 180 CPU-s a corner.

The attempts, in order:

1. Ten steps a clk cycle, the power run dropped (its `power_mw` and `clk_cap_ff` were read by no row or document), and a search from the top: 400 MHz steps down from 3.9 GHz to the first clock that counts, then the 100 MHz points above it. Counting runs stopped at the first sample of fb_clk, half a cycle either side of each predicted edge, that disagreed with the sequence (ngspice `stop when` and `resume`). That gave 278 CPU-s at tt with 25 steps in the counting runs and 208 with 10, and a limit of 2900 MHz at tt against 3000 before.
2. Almost every new clock still missed its predicted reference edge, because a divider started from its operating point at 3 GHz can take ten cycles more to its first edge, and a different number at each clock. Each miss cost a settle run and a second run. The clock now starts at 800 MHz and moves to the counting period one cycle after the first fb_clk edge, so every run starts alike and the edges that follow are known. That brought tt to 154 CPU-s and ss to 159. At ff the bench then failed, because fb_clk sits at 0.70 V in the operating point and crosses half supply once before the divider starts. The reference is now taken from the first edge that the next one follows by eight cycles, and ff cost 198 CPU-s.
3. The stops themselves moved the answer. At 3.0 GHz and tt the step from ratio 8 to 5 fails in a run with stops and passes in the same deck without them, at 10 and at 25 steps alike, although no edge before the failure moved by more than 0.5 ps. The tt limit sits on so fine a margin that the stops were dropped. Each clock now first gets a short run that ends after ratios 5 and 12, where every corner has failed first so far, and only a clock that passes it gets the whole sequence. The short run is the whole deck with an earlier stop, and its waveform matches the start of the whole run exactly.

On commit 7fe4a65 (`make divider`, schematic) the bench finds the same limits as before, 3000, 2300 and 3600 MHz at tt, ss and ff. At tt its 800 MHz figures are those of a1dcc2c to within 5 ps (load lead 1121 to 1134 ps against 1124 to 1139). It costs 166, 211 and 234 CPU-s at tt, ss and ff, still over the aim at ss and ff. With other benches sharing the machine the same decks cost 10 to 15% more or less from one run to the next: 151, 179 and 203 CPU-s on 4261a12, which differs from 7fe4a65 only by a 0 V source, and 45 to 53 CPU-s for four runs of the one 800 MHz sequence deck at tt. The three runs at 800 MHz (settle, sequence and start) take about 80 CPU-s at tt and up to 115 at ff, so they are the next place to look.
