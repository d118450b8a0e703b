# Block decks: over 1100 CPU-s for `make decks`

`make decks` cost about 1120 CPU-s at tt on the 8-core machine, most of it in five decks: dutyreg_tb (332), pfd_tb (173), cp_gain_tb (172), cp_tb (95) and outbuf_tb (83). Three causes were found.

1. Runs went on after the last event they judge. pfd_tb ran to 90 ns, but its last judged pulse (UP in the first cycle after en rises) ends near 67 ns. dutyreg_tb ran to 1.2 us, but judges the cycle after 1 us.
2. Steps were finer than the measured quantity needs. pfd_tb ran at 10 ps, ring_tb at 5 ps (over 400 steps a ring cycle), outbuf_tb at 1/100 of a period, and mmd_tb and tspc23_tb at 25 and 10 ps on an 800 MHz clock, where the divider bench shows that ten steps a clk cycle place every edge to within 3 ps.
3. Static circuits rode along in transients. cp_tb kept its four static pumps and their bias in the 40 us start-up run, and cp_gain_tb kept its unit pump and its bias in the 324 ns charge sweep. ngspice also reads a long netlist in a time that grows faster than its length: cp_tb took about 50 CPU-s to load before any analysis ran, against about 1 s for one pump alone and 14 s for four.

The fixes, each checked against the figures of the deck before it:

| Deck | Change | Largest change of a figure |
|---|---|---|
| pfd_tb | run to 70 ns, 20 ps step | 1.6 ps on an edge figure, 0.2% on the supply current |
| ring_tb | 10 ps step (about 240 a cycle) | 0.002 degrees on a gap, 7 ps on the decay |
| outbuf_tb | 1/50 of a period | 3 ps on a delay, 0.23% on a duty, 0.3 fF on the input charge |
| mmd_tb, tspc23_tb | 125 ps, ten steps a clk cycle | no ratio, under 2 mV on a parked level |
| cp_tb | ramped pumps in a circuit of their own | none |
| cp_gain_tb | unit pump in a circuit of its own, solved after the sweep | 0.02 ps on the lock offset |

The second circuit is built in the control block with `circbyline`, which takes the header's path from `setcs header = "$SIGNOFF_HEADER"`, and a plain `$SIGNOFF_HEADER` there fails. Every analysis opens a plot of its own, so cp_gain_tb returns to the charge sweep's plot with `setplot` after the unit pump's operating point, and cp_tb carries its failure count across in a variable.

A coarser step was tried in two decks and dropped. In cp_gain_tb a 40 ps step moved the charge near zero lag by 0.3 fC and the tails tenfold, since the charge integrates the pump current from samples. In dutyreg_tb a step of 1/20 of a period moved the duty at 1 us by 0.3% and the last vadj by 16 mV, for little gain, because the solver then rejected more steps.

Measured on commit a9ff292 (tt, schematic, `ngspice -b` on each deck with `rusage` after every analysis, on this machine while other jobs ran beside it), in CPU-s before and after, with accepted time points:

| Deck | Before | After | Time points before | after |
|---|---|---|---|---|
| dutyreg_tb, run to 1.04 us (reverted, see below) | 385 | 283 | 83245 | 72109 |
| pfd_tb | 230 | 94 | 9176 | 3640 |
| cp_gain_tb | 189 | 83 | 16664 | 16664 |
| cp_tb | 98 | 43 | 2011 | 2011 |
| ring_tb | 88 | 48 | 12008 | 6008 |
| outbuf_tb | 86 | 62 | 58140 | 34525 |
| mmd_tb | 65 | 47 | | |
| tspc23_tb | 25 | 11 | | |

The dutyreg runs before and after were not made side by side, and their Newton iterations fell by 13% (375 to 325 thousand), so about 335 CPU-s is the fairer figure for it at equal load. The decks left alone (v2i_tb, bias_tb, vforce_tb, lpf_tb) cost about 100 CPU-s.

The dutyreg deck first ended at 1.04 us, which moved no figure, but it also cut the check that the output stays within 1% of half the supply after 1 us from ten 16-cycle windows at 800 MHz to two. That is a weaker check, so the deck runs to 1.2 us again and keeps its former cost.

Later, the dutyreg deck took `trtol=50`, as the phases bench does, so that its step ceiling of 1/40 of a period sets the time points and ngspice no longer cuts and rejects steps at the edges. Run side by side at tt with `ngspice -b` (schematic, other jobs beside it), it took 297 CPU-s against 363. Every printed figure stayed put: vadj at the end within 0.21 mV at 800 MHz and 0.07 mV at 400 MHz, the duty at 1 us within 0.08% (49.92 against 50.00% and 49.68 against 49.64%), the settling time the same 180 and 360 ns, and the regulator current within 0.01%. A step of 1/32 of a period on top of it saved another 8% but moved vadj by 3.7 mV and the 400 MHz settling time by one window, so it was not kept.
