# divider bench: over three CPU-minutes a corner

On commit a1dcc2c the divider bench cost 495 CPU-s at tt (`make divider`, schematic), and 491, 435 and 570 at tt, ss and ff in the CI run of 049ca2c. Most of it went to the counting limit: five bisection runs, each through the whole sequence of ratios 5 to 20 (about 260 clk cycles with its lead-in) at 25 steps a cycle, and a settle run at most clocks. A power run and a start run at 800 MHz came on top. The aim is about 180 CPU-s a corner.

The attempts, in order:

1. Ten steps a clk cycle, the power run dropped (its `power_mw` and `clk_cap_ff` were read by no row or document), and a search from the top: 400 MHz steps down from 3.9 GHz to the first clock that counts, then the 100 MHz points above it. Counting runs stopped at the first sample of fb_clk, half a cycle either side of each predicted edge, that disagreed with the sequence (ngspice `stop when` and `resume`). That gave 278 CPU-s at tt with 25 steps in the counting runs and 208 with 10, and a limit of 2900 MHz at tt against 3000 before.
2. Almost every new clock still missed its predicted reference edge, because a divider started from its operating point at 3 GHz can take ten cycles more to its first edge, and a different number at each clock. Each miss cost a settle run and a second run. The clock now starts at 800 MHz and moves to the counting period one cycle after the first fb_clk edge, so every run starts alike and the edges that follow are known. That brought tt to 154 CPU-s and ss to 159. At ff the bench then failed, because fb_clk sits at 0.70 V in the operating point and crosses half supply once before the divider starts. The reference is now taken from the first edge that the next one follows by eight cycles, and ff cost 198 CPU-s.
3. The stops themselves moved the answer. At 3.0 GHz and tt the step from ratio 8 to 5 fails in a run with stops and passes in the same deck without them, at 10 and at 25 steps alike, although no edge before the failure moved by more than 0.5 ps. The tt limit sits on so fine a margin that the stops were dropped. Each clock now first gets a short run that ends after ratios 5 and 12, where every corner has failed first so far, and only a clock that passes it gets the whole sequence. The short run is the whole deck with an earlier stop, and its waveform matches the start of the whole run exactly.

On commit 7fe4a65 (`make divider`, schematic) the bench finds the same limits as before, 3000, 2300 and 3600 MHz at tt, ss and ff. At tt its 800 MHz figures are those of a1dcc2c to within 5 ps (load lead 1121 to 1134 ps against 1124 to 1139). It costs 166, 211 and 234 CPU-s at tt, ss and ff, still over the aim at ss and ff. With other benches sharing the machine the same decks cost 10 to 15% more or less from one run to the next: 151, 179 and 203 CPU-s on 4261a12, which differs from 7fe4a65 only by a 0 V source, and 45 to 53 CPU-s for four runs of the one 800 MHz sequence deck at tt. The three runs at 800 MHz (settle, sequence and start) take about 80 CPU-s at tt and up to 115 at ff, so they are the next place to look.

## Where the CPU goes, a search from a guess and KLU

Each deck of commit 530552d was timed with ngspice's `rusage all` at tt, ss and ff (schematic, one core, other benches sharing the machine). The bench cost 304, 319 and 398 CPU-s there.

| deck | tt CPU-s | ss CPU-s | ff CPU-s | iterations (tt / ss / ff) |
|---|---|---|---|---|
| settle | 17 | 12 | 24 | 6589 / 6340 / 10091 |
| sequence at 800 MHz | 79 | 85 | 151 | 50824 / 48276 / 81169 |
| start from stale registers | 40 | 36 | 60 | 22499 / 21841 / 32420 |
| short counting runs | 104 (5) | 127 (8) | 108 (5) | 46779 / 66138 / 53542 |
| whole counting run at the limit | 64 | 59 | 55 | 34234 / 32252 / 33811 |

Steps are not set by the largest step: fewer than 2% of the steps in the 800 MHz sequence reach it, and the rest cluster at the clock edges and at the divider's own switching after the falling edge, some 40 accepted points a clk cycle with 5 to 7.5 Newton iterations each. A short run costs a third of a whole one although it covers a quarter of its cycles, because about half of its points lie in the 16-cycle lead-in at 800 MHz, taken at the counting clock's step.

Two changes were kept.

1. The search starts from a guess. The counting limit times the lag of the settle run's first steady fb_clk edge behind its clock edge came to 0.853, 0.809 and 0.828 at tt, ss and ff, so the guess is 0.83 over the lag, taken to the grid point at or below it. The search probes upwards from there until a short run fails and runs the whole sequence one point below. When the short run just above the guess fails, the guess gets the whole sequence without its own short run. At tt this asks short runs at 3000 and 3100 MHz and the whole sequence at 3000, and at ss and ff one short run (2400 and 3700 MHz) and the whole sequence (2300 and 3600 MHz), where the search from the top asked 5, 8 and 5 short runs. Every deck is the one the search from the top wrote for its clock, so the answer comes from the same decks. A guess that is off by a few steps costs a short run a step, and the search still ends on a point that passes under one that fails.
2. Every deck carries `.options klu`. On the first 100 ns of the ff sequence deck, KLU took exactly the same 3587 accepted and 616 rejected points and 26810 iterations as the default solver, with no edge moved by 0.01 ps, for 33 against 41 CPU-s run back to back. Three alternating pairs of the tt settle deck took 8.4, 8.8 and 7.4 CPU-s with KLU against 10.6, 12.1 and 9.3 without, since both the matrix load and the factoring take less time. In the whole 3000 MHz run at tt it took 34214 iterations against 34234 and moved fb_clk edges by up to 1.4 ps, with every interval still within 0.01 clk cycle of its count. The settle run's lag, and with it every deck's ratio changes, came out the same to the last written digit.

Three changes were tried on the first 100 ns of the ff sequence deck and rejected:

3. `.option method=gear` took 4659 accepted and 1206 rejected points and 30280 iterations, against 3587, 616 and 26810 with trap, and moved fb_clk edges by up to 3.5 ps.
4. A 250 ps largest step (125 ps before) took 3567 points and 27036 iterations, no saving, for the reason above.
5. `.option reltol=2e-3` cut the iterations by 16% to 22595, but moved fb_clk edges by up to 9 ps and the divider's own output by 17.5 ps, more than the 3 ps that the choice of ten steps a clk cycle allows.

A cheaper lead-in for the counting runs (a coarser step or a state carried over from the settle run) was not tried, because it changes the counting decks themselves, and the tt limit sits on a margin that a sub-picosecond change has moved before (attempt 3).

On commit 872c7f3 (`signoff sim signoff/coiquad.toml divider`, schematic; the ss run on 4c785f7, which differs only in a comment) every figure of the bench is that of 530552d at each corner:

| figure | tt | ss | ff |
|---|---|---|---|
| wrong intervals at 800 MHz | 0 of 18 | 0 of 18 | 0 of 18 |
| shortest fb_clk high and low time (clk cycles) | 1.072, 3.926 | 1.090, 3.908 | 1.065, 3.932 |
| load lead (ps) | 1121 to 1134 | 1086 to 1094 | 1160 to 1164 |
| first edge from stale registers (clk cycles) | 31.23 | 31.28 | 31.18 |
| wrong intervals after it | 0 | 0 | 0 |
| counting limit (MHz), first wrong ratio above it | 3000, 5 | 2300, 5 | 3600, 5 |

The last counting deck at each corner is the same text as before, but for its KLU line. The Newton iterations over all decks fell from 160925, 174847 and 211033 to 133987 at tt, and by the same decks' counts without KLU to 117326 and 167705 at ss and ff, and with KLU's fifth less CPU an iteration that comes to 36, 48 and 39% less CPU at tt, ss and ff. Measured CPU moved by more than that from run to run on the shared machine. Runs of the two commits one after the other gave 151 against 300 CPU-s at ss and 246 against 401 at ff, and three such pairs at tt gave 165 against 328, 222 against 264 and 187 against 233 (means 191 and 275, 31% less).
