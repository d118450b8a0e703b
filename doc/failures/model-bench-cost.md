# model bench: cutting its CPU

The model bench took 630, 569 and 705 CPU s at tt, ss and ff in the clean-clone CI run of 4b7504f, and the budget asks for about 30% less at each corner. In a run of 530552d at tt (`signoff sim signoff/coiquad.toml model --corner tt -j 1`, schematic, on a machine with about six other jobs) it took 814 CPU s: band rule and tuning points 232, pump charge curve 132, ring phase noise 259 at 405 MHz and 167 at 795 MHz, the rest 24. In the ring's part at 405 MHz the kicked run took about 200 s, the settling run 39 and the 32 `.noise` points 20.

On this machine the CPU seconds of one deck moved by up to 40% from run to run with the load alone (the first 40 ns of the kicked run took 46 and 64 CPU s in two runs with the same 15071 Newton iterations, the second saving only the five vectors it writes), so the attempts below are judged by their Newton iterations and time points, read with `rusage all` from decks of the bench run again by hand.

## Attempts

1. The ring's transient decks (settling and kicked runs) on ngspice's default sparse solver in place of KLU. The first 40 ns of the kicked run at tt, 405 MHz took 11108 iterations against 14970 with KLU, over the same 3295 time points, and the whole run 33863 iterations for 10054 points. Its ISF read the same (rms 0.7483, dc 0.1272 against 0.1271, S_phi within 0.005 dB from 10 kHz to 10 MHz, the double kick 1.0225 against 1.0227). The first 20 ns at 795 MHz took 9979 iterations against 9981 with KLU, so the gain is at the low band only. The tuning decks had shown the same on this circuit (`loop-bench-cost.md`). Kept. The `.noise` deck was already on the default solver.
2. The settling run kicked about a middle taken from the band's tuning decks (`vco_sweep.expected_middle`, the two nearest points of the same band) instead of finding its own with an operating point, a short run and two resets. With attempt 1 the settling deck at 405 MHz took 5310 iterations against 7651. Kept.
3. Device bypass (`bypass=1`) in the kicked run as well. The matrix load of the 40 ns piece fell by about 30% in two pairs of runs, with the same iterations, but on the whole run the double kick read 2.285 times the single one and the check failed. Rejected.
4. The pump's charge curve without its points at 2 and 3 ns on either side (11 lags, 12 reference cycles in the deck against 16). The curve is straight from 1 to 5 ns, and linear interpolation between 1 and 5 ns reads within 0.03 fC of the dropped points at tt and ff. Dropping the points from the parameter sets of the runs of 530552d moved the jitter by at most 0.004 ps and the folding term by +0.067 ps at tt and -0.029 ps at ff. Kept, for the model bench only; the loop bench keeps its 15 lags.
5. Three tuning points a band (0, 0.5 and 1 of the window) in place of five. On the parameter set of 530552d at tt, Kvco at the 405 MHz point went from 563 to 642 MHz/V and the modulator's term from 16.03 to 18.32 ps, and four points (0, 0.25, 0.75, 1) still moved Kvco by 1.1% and the term by 0.15 ps. The model also requires five points (`LEAST_TUNING_POINTS`). Rejected, so the band part keeps its 13 to 14 decks.
6. 16 `.noise` bias points in place of 32, taken as every other point of the run of 530552d. S_phi at 10 kHz rose by 0.9 dB at 405 MHz and 1.4 dB at 795 MHz. Rejected.
7. A shorter wait after each kick (0.35 of a period against 0.55), with the p0 kicks stepping by 9/20 of a cycle so that the next phase still comes at once. The run is 43.5 periods long against 48.9, but the ISF rms read 0.7589 against 0.7483 (+1.4%) and S_phi 0.13 to 0.17 dB higher. Rejected, since that is more than the run's own scatter in attempt 1.

## Result

`signoff sim signoff/coiquad.toml model --corner C -j 1`, schematic, on the same loaded machine: 530552d (before) and 2dfcdf0 (after).

| figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| jitter (ps) | 27.801 | 27.807 | 34.794 | 34.792 |
| least phase margin (deg) | 57.024 | 57.012 | 55.828 | 55.835 |
| modulator term (ps) | 16.026 | 16.045 | 20.530 | 20.551 |
| folding term (ps) | 2.435 | 2.465 | 2.279 | 2.248 |
| v2i term (ps) | 12.500 | 12.490 | 9.232 | 9.228 |
| ring term (ps) | 16.646 | 16.665 | 25.626 | 25.615 |
| pump and filter term (ps) | 8.763 | 8.755 | 6.633 | 6.630 |
| settle, with and without the modulator (us) | 10, 6.54 | 10, 6.54 | 10, 5.74 | 10, 5.74 |
| band rule and tuning points (CPU s) | 232 | 210 | 207 | 242 |
| pump charge curve (CPU s) | 132 | 107 | 133 | 118 |
| ring phase noise, 405 and 795 MHz (CPU s) | 259, 167 | 256, 215 | 290, 161 | 267, 177 |
| whole bench (CPU s) | 820 | 813 | 835 | 846 |

At ss, 2dfcdf0 gave jitter 28.537 ps, least phase margin 55.676 degrees, terms of 12.596 (modulator), 2.679 (folding), 15.262 (v2i), 17.222 (ring) and 10.909 ps (pump and filter), settle 10 and 7.66 us, in 712 CPU s. The clean-clone CI run of 4b7504f had 28.6 ps and 55.7 degrees there, and no run of 530552d at ss was made alongside.

The CPU seconds in the table are not a comparison. In the after run at tt the ring's part at 795 MHz took 215 s against 167 with 9970 time points against 9969 and, by attempt 1, the same iterations, and at ff the band part took 242 s against 207 with the same decks. By the counts, the pump deck now runs 245 ns against 325 (12 cycles of 16), the kicked run at 405 MHz takes about a quarter fewer iterations and the settling runs about 30% fewer, while the band part, the kicked run at 795 MHz and the `.noise` points are unchanged. Weighted by their shares of the run of 530552d at tt, that is about 100 CPU s or 12% of the bench, well short of the 30% aimed at.

What is left is the 13 to 14 tuning decks of the band rule, which the model bench shares with the vco and loop benches through `coiquad/vco_sweep.py` and `coiquad/bands.py`, and the kicked runs, whose length is set by their 23 kicks and five quiet slots at 200 steps a period. Neither was changed here.
