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
