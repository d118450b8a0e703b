# integer: the loop did not start in lock

The integer bench runs the whole loop on transistors at N = 16 and must measure the reference spur in lock. It runs the ring free until the third fb_clk edge, takes the reference period from the last sixteen ring periods, and lines the reference up with the next fb_clk edge. The attempts below were made at tt in band 34 with vctrl preset at 0.978 V (icp_code 21), outside signoff on the bench's own functions, and they are listed in order.

1. Free run with the pump disabled, as the loop bench does it. The first fb_clk edge set DN at 7.4 ns and the pfd stayed so until the planned reference edge at 33 ns. With cp_en low the pump still moved out, so cp_out fell 12 mV and vctrl 9 mV over that time. The ring slowed from 798.8 to 793.7 MHz, and in the record the fb_clk edges lagged the reference by a phase error that grew from 100 to 255 ps. The spur read -57.2 dBc on the first half of the record and -68.3 dBc on the second.
2. DN set in the starting state, so that the free run had no DN edge to make. It was worse: with cp_en low and DN high from the start, vctrl fell 20 mV in 33 ns, and the plan read a ring at 788.7 MHz.
3. Pump enabled from the start, and each free fb_clk edge cleared by a reference edge 0.2 ns later. vctrl moved 1.3 mV over the free run, and the plan missed the next fb_clk edge by 29 ps. The ring then slowed from 799.9 to 797.8 MHz over the 160 ns of record, which the loop could not follow: the lock error was -2313 ppm and the phase error grew from 100 to 378 ps. The spur read -81.0 dBc over the whole record, but its floor (the largest bin between carrier and spur) was -59.1 dBc and the halves -63.0 and -65.4 dBc. ss behaved the same (-2155 ppm, halves -63.0 and -71.3 dBc).
4. Each duty regulator's average preset at half the supply. The operating point is solved with the ring held still, so the regulators' averages sat at a rail, which might have pulled vadj and the buffers' load for some hundreds of ns. The operating point got cheaper, but the drift stayed: the free ring read 799.9 MHz over its first 20 ns and 797.1 MHz at 200 ns, the lock error over the record was -1857 ppm, and the phase error grew from 47 to 270 ps. The spur read -66.5 dBc over the whole record, -63.5 and -63.4 dBc on its halves, with the floor at -58.9 dBc.

The cause of attempts 1 and 2 is in the pump: with en low the units' select switches are open, and a DN steering switch that closes connects out to units whose sources float, so out drains until those sources charge. The logic should keep the pfd cleared while the pump is disabled, or a DN edge in calibration will move vctrl by some mV. The bench now keeps the pump enabled and clears every free edge at once (attempt 3), with the regulators started balanced (attempt 4).

The ring's slow drift of about -0.3% in its first 200 ns is not explained yet. It may still be the regulators, whose loop settles in about 200 ns and starts from whatever vadj the held ring left, or a slower node of v2i; the record does not hold the nodes to tell them apart. The vco bench's decks hold vadj with a fixed divider and end 20 to 30 ns after the kick, so they would not show it. Until it is found, the spur is measured while the loop follows that drift, with the lock error and the phase error printed beside it, and the row's figure is the spur over the whole record.

With attempts 3 and 4 in place, `signoff sim` of the integer bench on commit 053e28b (schematic) gave at tt a lock error of -1571 ppm over the six measured cycles, a phase error growing from 24 to 213 ps, and a spur of -75.2 dBc (halves -79.2 and -74.3 dBc, floor -63.1 dBc). At ss it gave -1406 ppm, 44 to 213 ps and -63.3 dBc (halves -62.2 and -65.9 dBc, floor -54.3 dBc).

The drift was then found in a diagnostic run outside the bench: the locked deck of the tt run above (commit e4a64e8), with vctrl held at its preset by a source and the nodes of the regulators and v2i saved, over 300 ns. v2i's filtered reference and settle node stayed at their operating point (1.130 and 1.800 V) and pbias moved 0.6 mV, but each regulator's vadj went from its operating point of 0.864 V down to 0.833 V and then up past 1.058 V at 264 ns, still rising, while the ring ran at 802.3, 798.6, 800.9 and 800.6 MHz over the same time. vadj moves the buffers' first stage, whose input load is part of the ring node's, so the ring followed the regulators. The bench now starts each vadj 0.19 V above the operating point, near where it settles at 800 MHz, and each buffer's gate by 0.8 of that, as the phases bench does.

With that start, `signoff sim signoff/coiquad.toml integer --corner tt` on commit 467b903 gave a lock error of +444 ppm over the measured cycles, a phase error going from 39 to -14 ps, vctrl moving 0.24 mV, and a spur of -55.1 dBc (halves -56.9 and -65.4 dBc) with its floor at -48.7 dBc. The loop is near lock but the seven-cycle record still carries the end of the start, so the floor does not yet resolve -50 dBc. A run of the same bench with trtol at 7 in the locked run, as the loop bench's transistor run uses, cost 357 CPU s against 565 but raised the floor to -41.6 dBc, so the integer bench keeps trtol at 1.

With the record nearer lock, trtol 7 was tried again on commit 276a718 and lowered the floor at tt from -58.4 to -63.5 dBc, so the locked run now uses it (doc/failures/integer-bench-cost.md).
