# vco bench: over its share of the CI time

The vco bench cost 721, 551 and 722 CPU s at tt, ss and ff in the clean-clone CI run of 7138b0a, against about 500 a corner that CI's room allows it. A run of commit 97684b8 at tt (`signoff sim ... vco --corner tt`, schematic, on a machine shared with other jobs, so every figure here is about 1.5 to 2 times what CI counts) showed where it went, deck by deck:

| part | decks | CPU s |
|---|---|---|
| window and operating points at 27, -40 and 125 C | 6 | 30 |
| band rule and the middle of each chosen band | 11 | 183 |
| top code loaded and bare, v2i limit | 4 | 239 |
| chosen bands at -40 and 125 C | 12 | 244 |
| starts from rest and from both latched states | 6 | 720 |
| whole bench | 39 | 1415 |

## Causes

- Each tuning deck ran 5 ns and then timed eight periods at a step of at most 15.7 ps, or 28 ns when it had no frequency to go by. Ten of the 33 tuning decks ran twice. A deck guessed from the top of the same code held too few periods at vref_lo, and one at -40 or 125 C took that same guess ahead of the same code at 27 C, so both ran again at 28 ns.
- The top code, the bare ring and the v2i limit ran without a guess, at 28 ns each, and the loaded top twice (39 to 50 CPU s a deck).
- The latched starts ran to 100 ns in every band, so the highest band was judged from 81 ns on although the lowest was judged from 58 ns.

## Fix

The bench now measures every tuning point on the decks that the loop and model benches already used (`CountedOscillator` in `coiquad/vco_sweep.py`): 3 periods of the expected frequency after the kick, 5 timed, 50 steps a period for a ring up to 1.25 times faster. `vco.Oscillator` is that class, so every bench chooses its bands by the same measure. Each deck is sized from what is known when it runs, in this order: the same code on both sides of its vctrl, the nearest code at the same vctrl, the same point at the other temperature, the same code at its nearest vctrl. A deck that held too few periods runs again sized by the periods it did hold. On one core the decks run in turn, each sized from every deck before it.

Three periods are too short for the top code (1525 against 1513 MHz at tt, the bare ring 2131 against 2104 MHz), so the loaded and bare top decks run at least 5 ns before they are timed, as before (1516 and 2108 MHz, ratio 0.7192 against 0.7191).

The latched starts are judged from 55 ns in every band, near where the lowest band's window opened before (58 ns). Judged from 40 ns, the lowest band at ss read 0.13 degrees against the worst of 0.09 there before, and 0.08 judged from 55 ns. The start from rest keeps its window from 257 ns.

The counted decks dropped `klu` from their options line. On a latched deck of the same circuit, 30 ns at tt, KLU took the same 994 time points and 6500 Newton iterations against 4066, and 16 CPU s against 12.

## Result

Figures of the clean-clone CI run of 7138b0a against `signoff sim signoff/coiquad.toml vco --corner C -j 1` on commit 6bf1fa9 (schematic, one bench at a time on a machine shared with other jobs):

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| chosen band codes | 29, 34 | 29, 34 | 33, 38 | 33, 38 | 22, 26 | 22, 26 |
| range_low (MHz) | 379.9 | 379.87 | 377.9 | 377.91 | 372.4 | 372.37 |
| range_high (MHz) | 953.5 | 954.12 | 866.6 | 867.08 | 932.1 | 932.29 |
| band_overlap (%) | 88.7 | 88.77 | 79.6 | 79.61 | 87.8 | 87.74 |
| Kvco/f over the chosen bands (1/V) | 0.89 to 1.34 | 0.895 to 1.338 | 0.83 to 1.32 | 0.829 to 1.324 | 0.88 to 1.25 | 0.879 to 1.247 |
| top code loaded / bare (MHz) | 1513.0 / 2103.9 | 1516.3 / 2108.3 | 1225.8 / 1696.9 | 1227.4 / 1699.7 | 1892.2 / 2643.5 | 1894.9 / 2646.7 |
| top_loaded_over_bare | 0.719 | 0.7192 | 0.722 | 0.7221 | 0.716 | 0.7159 |
| vco_f_vlimit (MHz) | 1056.2 | 1057.6 | 950.3 | 951.2 | 1020.0 | 1020.9 |
| vco_drift_room (%) | 1.60 | 1.62 | 1.46 | 1.58 | 4.06 | 4.10 |
| vco_start_failures | 0 | 0 | 0 | 0 | 0 | 0 |
| worst gap after a start (degrees) | 0.07 | 0.084 | 0.09 | 0.099 | 0.10 | 0.108 |
| bench CPU s | 721 | 1016 | 551 | 700 | 722 | 921 |

Every frequency reads within 0.2% of before, the size of the short decks' own error against a settled ring (`doc/failures/vco-short-deck-kick.md`). The drift room at ss moved most, by 0.12 points. The CPU seconds of the two columns are not comparable, since this machine ran about twice as slow as CI at the time. The same deck of the start from rest, unchanged by this work, took 152.6 CPU s in the run of 97684b8 and 120.8 in a run twenty minutes later, so the load alone moves a run by a fifth. Measured deck by deck on 97684b8 and on the working tree with the latched window at 40 ns, within half an hour of each other at tt, the tuning, top, limit and drift decks fell from 666 to 243 CPU s and the whole bench from 1415 to 802.

The starts are now two thirds of the bench, and the start from rest in the highest band alone a quarter. The ring stands for the first 60 ns from rest at tt while the bias comes up, and for several hundred ns at ss, all at the step of the running ring. That is the next place to look.

## Start decks, second pass

The CI budget then asked the bench for about 30% less at every corner. Runs of 530552d (`signoff sim signoff/coiquad.toml vco --corner C -j 1`, schematic) cost 892, 736 and 837 CPU s at tt, ss and ff, the tt run on a quiet machine and the other two beside five other jobs. Timed deck by deck from the files each deck wrote (the bench runs them one after another), the parts were:

| part | tt | ss | ff |
|---|---|---|---|
| window, operating point, band rule, top, bare top, v2i limit, middles | 184 | 174 | 213 |
| drift decks with their windows and operating points | 141 | 55 | 51 |
| starts from rest (2 decks) | 428 | 372 | 405 |
| latched starts (4 decks) | 125 | 134 | 141 |

The six start decks took 31274, 29140 and 32130 accepted time points at tt, ss and ff, the counts of the table in "vco and model benches over their CPU share", where they took 126580, 108326 and 141718 Newton iterations.

### Where the ring from rest stands

From rest the ring stands until a node first falls below 0.3 V at 64 ns at tt (both bands), 35 ns at ss (band 33, where one node latches low before the ring runs at 85 ns) and 38 ns at ff (band 22). After that the ring follows nbias as it creeps up. Against each band's settled frequency from its tuning deck:

| corner, band | at 100 ns | after the dip | at 257 ns | rising at 257 ns |
|---|---|---|---|---|
| tt, 29 | 359 MHz (-5.5%), near its peak | 313 MHz at 130 ns | -2.9% | 0.4% in 10 ns |
| tt, 34 | 736 MHz (-23%) | 599 MHz at 120 ns | -1.3% | 0.2% in 10 ns |
| ss, 33 | 127 MHz | 294 MHz at 170 ns | -9.5% | 1.1% in 10 ns |
| ff, 22 | 371 MHz (-0.4%), after 421 MHz at 70 ns | 371 MHz at 100 ns | -0.1% | settled within 1% from 170 ns |

So the ring itself has not settled at 257 ns at tt or ss, and opening the window earlier on a ring criterion would only pay at ff and in tt's highest band. A criterion on the block's frequency alone opens too early. At tt the lowest band's frequency stands still near its peak at 100 ns before it dips, and at ff the ring passes within 1% of its settled frequency at 100 ns on its way down. Only a criterion that holds over the whole judged window (every block within 1% of the settled frequency) would be safe, and it needs the frequency of each block inside the ngspice control loop. It was not built, and the window keeps its 257 ns.

### Attempts

1. Start decks at 50 steps a period of the settled band instead of 62.5. In the judged window the ring runs within a few percent of that band, so the tuning decks' margin for a wrong guess is not needed. Before the window the ring from rest at ff overshoots by 13%, which leaves 44 steps a period where nothing is judged. On the latched decks of code 29 and 34 at tt (0101), against 125 steps a period, the worst gap read 0.006 and 0.003 degrees apart at 50 steps, 0.015 and 0.002 at 62.5, and 0.24 and 0.08 at 31. Newton iterations fell from 8644 to 8209 and from 6347 to 5638. Kept.
2. trtol 50 in the start decks, so that every step is the maximum step as in the phases bench. On the same two decks the iterations fell to 5768 and 5144 and nearly every rejected point went, but the worst gaps moved by 0.044 and 0.022 degrees, and in the whole bench at tt (d3daf1f) the worst start read 0.288 degrees against 0.203. That is several times the step's own error, so it was dropped.
3. The start from rest in two decks. The first runs from rest at 8 times the start step, with ngspice's own step control, and stops once a ring node falls below 0.3 V after 5 ns (or at 257 ns). The second goes on from every node's voltage there (`.ic` on each node, the supply up) at the start step and judges the start as before, with its blocks counted from the hand-over so that the window still opens at the first settled block from 257 ns. At tt the first deck stopped at 63.77 ns in code 34, where the single deck's first node crossed 0.3 V at 63.66 ns, and took 402 points and 1301 iterations for what the single deck ran in about 3800 points. At ss in code 33, where the first node to move latches low slowly, the first deck reached 0.3 V at 38.0 ns against 35.4 ns in the single deck, with the same nodes moving the same way (p0 and p270 falling, p180 rising). Kept. Unlike attempt 3 of "vco and model benches over their CPU share", the coarse part ends before the ring runs.
4. Tuning decks that keep only the four ring nodes and the core supply in memory (`lean`, for this bench only). The frequencies are the same to the last digit. The CPU time of one deck run four times moved more with the load (9.9 to 14.3 s) than between the two kinds, so no saving can be claimed for it. Kept, since it costs nothing.

### Result

`signoff sim signoff/coiquad.toml vco --corner C -j 1` on 231db08 (schematic) took 869, 537 and 946 CPU s at tt, ss and ff, beside three to five other jobs whose number changed from run to run. The same tuning decks took 223 s at tt against 184 on the quiet run of 530552d, so these CPU figures do not compare. By counts, which the start and tuning decks now write to their logs, the six start decks took:

| corner | accepted points before | after | Newton iterations before | after |
|---|---|---|---|---|
| tt | 31274 | 22487 | 126580 | 105197 (-17%) |
| ss | 29140 | 21971 | 108326 | 91643 (-15%) |
| ff | 32130 | 25076 | 141718 | 127754 (-10%) |

The tuning and drift decks run as before. Since device evaluation is most of each iteration and the starts are about two thirds of the bench, the bench is 7 to 11% cheaper, far short of the 30% aimed at. The iterations per point rose, since the coarser step leaves the lowest band's decks rejecting about a sixth of their points at the fast edges of the buffers. The figures, before (530552d) and after (231db08):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| chosen band codes | 29, 34 | 29, 34 | 33, 38 | 33, 38 | 22, 26 | 22, 26 |
| range_low (MHz) | 379.83 | 379.83 | 377.86 | 377.86 | 372.39 | 372.39 |
| range_high (MHz) | 953.73 | 953.73 | 866.79 | 866.79 | 932.17 | 932.17 |
| band_overlap (%) | 88.83 | 88.83 | 79.67 | 79.67 | 87.75 | 87.75 |
| Kvco/f (1/V) | 0.8942 to 1.3381 | same | 0.8287 to 1.3238 | same | 0.8791 to 1.2465 | same |
| top loaded / bare (MHz) | 1516.3 / 2108.3 | same | 1227.4 / 1699.7 | same | 1894.9 / 2646.7 | same |
| vco_f_vlimit (MHz) | 1057.57 | 1057.57 | 951.17 | 951.17 | 1020.9 | 1020.9 |
| vco_drift_room (%) | 1.63 | 1.63 | 1.62 | 1.62 | 4.05 | 4.05 |
| vco_start_failures | 0 | 0 | 0 | 0 | 0 | 0 |
| worst gap from rest, lowest / highest band (degrees) | 0.06 / 0.07 | 0.05 / 0.08 | 0.08 / 0.07 | 0.08 / 0.05 | 0.04 / 0.10 | 0.07 / 0.10 |
| worst gap of all starts (degrees) | 0.203 | 0.228 | 0.408 | 0.395 | 0.301 | 0.229 |
| window from rest opens (ns) | 258, 258 | 260, 259 | 259, 258 | 260, 258 | 258, 257 | 259, 258 |

Every tuning figure is equal to the last digit. The worst gaps of the latched starts move by up to 0.07 degrees either way (ff, latch1010 in code 26: 0.30 before, 0.20 after), and the former step itself read 0.015 degrees off a step of 125 a period on the latched deck (0101) of code 29 at tt.

Two parts are left where the cost is. The start from rest runs about 195 ns of a running ring at the start step before its window opens, which only a criterion held over the whole judged window (above) could shorten, and then only at ff and in the highest band at tt. The lowest band's decks reject about a sixth of their points at the buffers' edges, and a larger trtol that removes those moved the gaps too far.

KLU was tried on two decks of a run of 530552d at tt, copied and run with `ngspice -b` and `rusage all`, each beside its copy with the default solver. The tuning deck `f_counted_29_0.851` took 3937 Newton iterations against 2855 over the same 596 time points (12.4 against 8.6 s of analysis), and the latched start deck `start_latch0101_34` took the same 6357 iterations over 1544 points (19.6 against 21.1 s). The vco bench's decks keep the default solver.

Keeping only the ring nodes and the core supply in memory in the tuning decks gave no saving that the machine's spread could show, so that option was taken out again. Every tuning deck, in each bench that runs them, now ends its log with ngspice's counts instead.
