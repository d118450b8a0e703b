# integer bench: over its share of the CI time

The integer bench cost 987 and 795 CPU s at tt and ss in the second fresh-clone CI run of 4b7504f, and the locked run (free run, then seven reference cycles in lock) took 773 and 534 s of it. Its log showed why. The modulator's XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole deck, and at tt the run then took 14902 time points over 207 ns, 3848 of them rejected, at 18.8 ps on average under its ceiling of 1/50 of a ring period (25 ps). At ss the same ceiling held most steps, with 10643 time points and 1450 rejected.

## Attempts

Every run below is `signoff sim signoff/coiquad.toml integer --corner C -j 1` on the schematic, on a machine shared with other jobs. Its load moved the band rule, which none of the attempts touched, from 116 to 156 CPU s, so the time points and Newton iterations of the locked run compare better than its CPU seconds.

1. The modulator replaced by kit tie cells (`sky130_fd_sc_hd__conb_1`) on the ratio lines, with the same wire loads. At a zero fractional word mash111 holds the ratio at 16 in every cycle, and the deck would hold no XSPICE device. The lines also sit at ratio 16 in the operating point, where the bridges leave them at 0, which makes the divider's first intervals 4 and 24 ring periods and keeps the free run going to the fb_clk edge at 46 ns. At tt the `pll_core` operating point then failed gmin and source stepping, fell back to the transient operating point in 178 CPU s, and left vref_hi 5.2 mV from the bias block's own point, so the bench stopped. Rejected.
2. trtol back at 7 in the locked run (`set xtrtol=7`), as in the loop bench's transistor run. With the record now near lock this was tried again: the earlier trial raised the floor to -41.6 dBc on a record that still carried its start (doc/failures/integer-start-in-lock.md). No step was rejected, and the floor at tt went from -58.4 to -63.5 dBc. Kept.
3. The ceiling from 1/50 to 1/35 of a ring period, on top of attempt 2. Kept.

| tt | 530552d | trtol 7 (276a718) | and 1/35 |
|---|---|---|---|
| locked run: time points, rejected | 14902, 3848 | 8332, 0 | 5849, 1 |
| locked run: Newton iterations | 63671 | 42037 | 33637 |
| locked run (CPU s) | 855 | 490 | 438 |
| band rule (CPU s, not changed) | 143 | 129 | 156 |
| whole bench (CPU s) | 1085 | 700 | 692 |
| f_out_mhz | 798.49 | 797.79 | 798.13 |
| lock_ppm | 132 | 200 | 267 |
| phase error, first and last (ps) | 2.4, -13.6 | 0.7, -23.3 | -1.7, -33.7 |
| spur_dbc | -68.17 | -66.94 | -63.86 |
| spur_floor_dbc | -58.35 | -63.47 | -59.53 |
| spur halves (dBc) | -61.7, -64.6 | -69.5, -71.7 | -62.9, -62.8 |
| power_mw | 4.0144 | 4.0176 | 4.0216 |

The spur reads below its own floor in every column, so none of them resolves a spur under about -58 dBc, and the three readings differ by less than the floors do. The ring's frequency in the free run moved by -880 and -445 ppm, within the 0.2% of a short frequency deck's own error, and the power by 0.08 and 0.18%, most of it in the output buffers, which follow the frequency. The lock error is the end of the start (see the record's settling in doc/failures/integer-start-in-lock.md), and moved by tens of ppm, as the loop bench's does with any small change.

The 35 steps a ring period raised the iterations a step from 5.0 to 5.8, so the ceiling cut the iterations by 20% where it cut the time points by 30%.

At ss the same two changes gave:

| ss | CI run of 4b7504f | trtol 7 (276a718) | and 1/35 (41ea715) |
|---|---|---|---|
| locked run: time points, rejected | 10643, 1450 | 8390, 0 | 5885, 0 |
| locked run: Newton iterations | 44997 | 37768 | 29972 |
| locked run (CPU s) | 534 | 511 | 335 |
| band rule (CPU s, not changed) | 119 | 116 | 153 |
| whole bench (CPU s) | 795 | 773 | 631 |
| f_out_mhz | 797.30 | 797.23 | 797.10 |
| lock_ppm | -1190 | -1297 | -1267 |
| phase error, first and last (ps) | 22.7, 166.4 | 27.3, 183.5 | 25.7, 178.4 |
| spur_dbc | -71.47 | -70.42 | -69.77 |
| spur_floor_dbc | -63.12 | -62.77 | -61.89 |
| spur halves (dBc) | -73.7, -71.0 | -69.9, -69.4 | -67.6, -70.4 |
| power_mw | 3.6029 | 3.6029 | 3.6081 |

The spur again reads below its floor, the frequency moved by -250 ppm and the power by 0.14%.

The same bench at ss run again 15 minutes later gave the same figures to the last digit, the same 5885 time points and 29972 iterations, and 644 CPU s (locked run 381, band rule 122), so the load alone moved the locked run by 14%.

## Result

The locked run needs 47% fewer Newton iterations at tt and 33% fewer at ss. Scaled to the CI run's own CPU seconds for the parts that did not change, that is about 620 CPU s at tt (987 before, 37% less) and 620 at ss (795 before, 22% less). At ss the rest of the bench is the band rule (119 s), the vctrl decks (21 s) and the `pll_core` operating point (110 s), which needs gmin stepping at three points of its sweep from 27 to 125 C. Those belong to the oscillator and loop benches' functions that this bench calls, and were left as they are.

## Start at the corner's own levels

Starting the record at the regulators' running levels of the corner would need those levels measured there. The regulators settle with a time constant of about 170 ns, and short probe runs did not find their level in the phases bench (doc/failures/phases-probe-start.md), so the oscillator alone would have to run 250 to 450 ns at 800 MHz, at about 0.85 CPU s a nanosecond (200 to 400 CPU s). The record itself stays at seven reference cycles, and the free run is set by the divider's start from ratio 0 (attempt 1), so such a run could not be paid for by a shorter locked run. The start was left at VADJ_RISE.
