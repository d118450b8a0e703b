# Loop and model benches over their CPU budget

The loop bench cost 1127 CPU s at tt in a run of commit a1dcc2c (`signoff sim ... loop --corner tt`, schematic, on a machine shared with other jobs), and 1083, 1036 and 1455 s at tt, ss and ff in the clean-clone CI run of 049ca2c. Its paused transistor run took 645 s of the 1127, at 28 us of CPU per transistor and time step, where about 16 to 18 us is usual for `pll_core`. The aim is about 15 CPU-minutes a corner for the loop bench and about 5 for the model bench.

## Causes

Two things made the transistor run slow.

- The default sparse solver (Sparse 1.3) on the 9047 equations of `pll_core`. With `option klu` the same deck gave the same waveforms and took two thirds of the time.
- XSPICE. Once a deck holds an XSPICE device (here the modulator's bridges), ngspice cuts trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). The transistor run then took steps of 16 ps on average under its 26 ps ceiling (1/50 of a ring period), and rejected 28% of them.

## Attempts

Attempts 1 to 5 were run on copies of the tt decks of the run above, attempt 6 in the benches.

1. Device bypass (`option bypass=1`) on the first 20 ns of the transistor run, pump off. Load time fell by a third, but vctrl ended 0.15 mV from the reference run, and 1.8 mV with KLU and trtol 7 as well, where the reference moved 3.7 mV in all. Rejected, since the correction ratios are read from filter changes of about 1 mV.
2. KLU on the same 20 ns: 33.2 CPU s of analysis against 49.3, with every clk0 and fb_clk edge and vctrl the same to the printed digit. The whole transistor run at tt took 408 s against 640 (17.8 us a transistor-step), with correction ratios 1.0223 and 0.8654 against 1.0225 and 0.8650. Kept for the transistor, settling and `pll_core` operating-point decks, the pump's charge curve and the ring's transient decks. It is not used for `.noise`.
3. trtol 7 (`set xtrtol=7`) in the first 1 us of the settling run: half the time steps, but at 806 ns the DN flop of the pfd missed its reset. Both outputs had been high, UP fell and DN stayed high for 19 ns, and vctrl fell 28 mV. That run's steps grow to 1 ns between edges. The same run with KLU as well stayed within 85 ps of the reference run's fb_clk edges, so the outcome depends on the step sequence. Rejected for the settling run, which keeps trtol 1.
4. trtol 7 in the transistor run, whose steps stay under 1/50 of a ring period. With KLU the deck at tt took 264 s and 7564 steps against 408 s and 15870, with ratios 1.0243 and 0.8701, and the plan's miss of the next fb_clk edge went from 46 to 59 ps (250 ps allowed). Kept.
5. A longer maximum step in the pump's charge curve (20 ps now): at 40, 100 and 500 ps the charges moved by up to 0.25, 0.55 and 3.4 fC, and the nonlinearity went from 26.9 ps to 37.6, 45.2 and 288 ps. Rejected; KLU alone saves 8% there.
6. Tuning decks counted in ring periods for the loop and model benches (`CountedOscillator` in `coiquad/vco_sweep.py`): 3 periods to settle after the kicked start and 5 timed, against 5 ns and 8 periods in the vco bench's decks. The 8 points that both runs measured at tt read -0.005% to +0.062% from the vco bench's decks. The band part went from 122 to 116 s at tt, because the operating point and the kick run take about 2.5 of the 7.4 s that one deck took alone. Kept.

## Result

Loop bench, schematic, `signoff sim` on the working tree of this change over a1dcc2c, machine shared with other jobs:

| CPU s | tt before | tt | ss | ff |
|---|---|---|---|---|
| band rule and tuning points | 122 | 116 | 102 | 199 |
| pump charge curve | 83 | 61 | 68 | 64 |
| settling run | 232 | 195 | 183 | 185 |
| `pll_core` operating point | 39 | 20 | 46 | 72 |
| transistor run | 645 | 301 | 257 | 524 |
| time steps of the transistor run | 15791 | 7578 | 7175 | 8821 |
| whole bench | 1127 | 699 | 664 | 1054 |

| figure | tt before | tt | ss (CI 049ca2c) | ss | ff (CI 049ca2c) | ff |
|---|---|---|---|---|---|---|
| correction ratio, early / late | 1.02 / 0.86 | 1.02 / 0.87 | 1.08 / 0.67 | 1.09 / 0.69 | 1.00 / 0.89 | 1.00 / 0.88 |
| divider count errors, intervals | 0, 7 | 0, 7 | 0, 7 | 0, 7 | 0, 7 | 0, 7 |
| model agreement (%) | 3.4 | 3.5 | 9.1 | 9.2 | 2.4 | 2.7 |
| lock error (ppm) | 4.6 | 56.1 | 31.8 | 12.0 | 6.7 | 21.9 |

The lock error is the 16-cycle error at the end of the settling run. Taken every 4 cycles over the last 0.7 us at tt, it ran from -14 to 19 ppm in the run before and from -19 to 56 ppm in the run after, so the end value moves by tens of ppm with any small change (here a preset 0.6 mV lower and KLU).

The bench stays over 15 minutes at ff. There the transistor run needs 8.3 Newton iterations a time step against 5.0 at tt, 41 us a transistor-step.

The model bench, from the same working tree, kept its figures and saved little:

| | tt | ss | ff |
|---|---|---|---|
| jitter, CI 049ca2c / now (ps) | 27.9 / 27.8 | 27.6 / 27.5 | 34.0 / 34.0 |
| least phase margin, CI 049ca2c / now (deg) | 55.6 / 55.6 | 53.1 / 53.0 | 56.6 / 56.6 |
| band rule and tuning points (CPU s) | 164 | 122 | 173 |
| pump charge curve (CPU s) | 77 | 75 | 57 |
| ring phase noise at 405 and 795 MHz (CPU s) | 94, 76 | 73, 66 | 96, 89 |
| whole bench (CPU s) | 427 | 357 | 438 |

The CI run of 049ca2c, with nine bench jobs sharing 8 cores, had put the whole bench at 422, 426 and 504 s.

It stays over 5 minutes. About a third of each tuning deck (14 of them at tt) goes to its operating point and kick run, which counting in periods does not shorten, and the ring's kicked runs need 200 steps a period over about 49 periods.

## Newton iterations at ff

The transistor run at ff needs 8.4 Newton iterations a time step against 5 at tt, with the step held near its 26 ps ceiling at both. We looked for the cause on the first 10 ns of the ff deck of commit 97684b8 (free run, pump off), each change alone:

| change | iterations | time points | iterations a point |
|---|---|---|---|
| none (-40 C) | 4107 | 497 | 8.3 |
| `.temp 27`, same ff models and start | 2364 | 443 | 5.3 |
| gmin 1e-10, as control option or `.options` | 4107 | 497 | 8.3 |
| no rshunt | 4105 | 497 | 8.3 |
| abstol 1e-10 | 4105 | 497 | 8.3 |
| vntol 1e-5 | 3959 | 495 | 8.0 |
| every pump unit enabled (icp_code 63) | 3716 | 487 | 7.6 |
| trtol 3 in place of 7 | 3707 | 595 | 6.2 |
| gear in place of trap | 4294 | 600 | 7.2 |

The cold corner is the cause. The oscillator alone (bias, v2i, ring and buffers, band 29, latched start, ff) took 4.2 iterations a point at -40 C and 3.9 at 27 C, so the extra iterations sit in the rest of the deck: the divider, retime, the pfd's kit flops, the pump and the clkbuf_16 loads. We take the cause to be their edges, which are fastest at ff and -40 C, so that a step of 26 ps spans more of an edge, but did not isolate it further. No node floats badly enough for gmin or the shunt to matter, and the start is not the cause, since the rate holds over the whole run. Neither tolerance nor start changes it at a fixed accuracy, so the transistor run is left as it was. Without the `klu` option in the control block the first 25 ns took the same 10761 iterations and 1237 time points, so that option does not act in this deck.

## Settling run and tuning decks

The settling run now stops at 2.2 us in place of 3.2 us. It settles within 100 ppm by 0.47, 0.87 and 0.91 us at tt, ss and ff (clean-clone CI run of 7138b0a), and after that the 16-cycle lock error wanders. Ending the ff run of 97684b8 at 1.6, 1.8, 2.0, 2.2, 2.4, 2.8 and 3.2 us gave -17.6, -13.3, -15.2, 7.9, 35.5, -21.8 and -12.6 ppm.

The tuning decks lost their `klu` option, which on these decks of about 420 transistors took the same time points with 60% more iterations, and each deck is sized from the points known when it runs (`doc/failures/vco-bench-cost.md`). At ff on a shared machine the band part went from 425 to 201 CPU s with the same 12 decks, band 26, vctrl 1.0184 V against 1.0177 V and Kvco 731 MHz/V against 732.

Loop bench at ff, `signoff sim signoff/coiquad.toml loop --corner ff -j 1`, schematic, on a shared machine: commit 97684b8 against commit 6bf1fa9, about an hour apart.

| | 97684b8 | 6bf1fa9 |
|---|---|---|
| band rule and tuning points (CPU s, decks) | 425, 12 | 201, 12 |
| pump charge curve (CPU s) | 118 | 100 |
| settling run (CPU s, time steps) | 352, 23390 | 272, 16064 |
| `pll_core` operating point (CPU s) | 95 | 84 |
| transistor run (CPU s, time steps) | 831, 8731 | 901, 8759 |
| whole bench (CPU s) | 1846 | 1581 |
| band, vctrl preset, Kvco | 26, 1.0177 V, 732 MHz/V | 26, 1.0184 V, 731 MHz/V |
| lock error (ppm), model agreement (%) | -12.6, 2.56 | 6.7, 2.33 |
| count errors of intervals, correction ratios early / late | 0 of 7, 1.008 / 0.876 | 0 of 7, 1.008 / 0.873 |
| settling run within 100 ppm after (us) | 0.91 | 1.20 |

At tt on 6bf1fa9 the same run gave 1032 CPU s (band part 202, settling run 288, transistor run 404), lock error 41.3 ppm, agreement 3.40%, 0 count errors of 7 and ratios 1.030 / 0.872. At ss it gave 902 CPU s (band part 149, settling run 192, transistor run 379), lock error 33.4 ppm, agreement 9.16%, 0 count errors of 7 and ratios 1.086 / 0.698, and settled at 0.88 us.

The settling time moved with the 0.7 mV change of the preset. The 16-cycle error sits near 100 ppm from about 0.8 to 1.2 us in both ff runs (-102 ppm at 0.88 us in the first, -102 ppm at 1.19 us in the second), so which window is the last one over the bound is a matter of a few ppm. At tt the run of 6bf1fa9 settled at 1.29 us against 0.47 us in the CI run of 7138b0a. That figure is not a row, and the 2.2 us run still leaves 0.9 us after it, of which the lock error takes the last 0.32.

The model bench takes the same tuning decks and still gives each chosen band its five points over the window, from 14, 16 and 15 decks at tt, ss and ff. `signoff sim signoff/coiquad.toml model --corner C -j 1` on 6bf1fa9 (schematic, the shared machine above) put its band part at 184, 208 and 211 CPU s, against 233, 252 and 286 in the runs of 5594c21 in `doc/runs`, whose load is not known. Its figures at tt and ff are within 0.1 of those of the clean-clone CI run of 7138b0a (55.6 and 56.7 degrees, jitter terms 19.3, 11.7, 15.5 and 8.3 ps at tt, 24.7, 8.6, 23.5 and 6.3 ps at ff): least phase margin 55.67 and 56.72 degrees, jitter terms at tt 19.37 (modulator), 11.74 (v2i), 15.44 (ring) and 8.26 ps (pump and filter), at ff 24.77, 8.62, 23.43 and 6.26 ps.

## Cold corner: step and start of the transistor run

Two more things made the ff transistor run dear, both found on copies of the ff decks of commit d50625c.

- The Newton iterations a step at ff and -40 C depend steeply on the longest step, which the ring's 1/50 of a period sets for more than 80% of the run. Over the first 10 ns of the deck the iterations were 4539, 4029, 3106, 2966 and 3508 at 1/35, 1/50, 1/60, 1/70 and 1/100 of a ring period, against 2381 at 1/50 with `.temp 27`. Below 0 C the run now takes 1/70, which is both cheaper and finer. At tt 1/35 would have cut the iterations by 13%, but the late correction ratio moved by 0.008, so tt and ss keep 1/50.
- The operating point at the start of the run failed plain Newton from the presets at ff (500 iterations with `itl1=500` did not converge either) and took 30 CPU s of dynamic gmin stepping. The run now starts from the presets with `uic`. The devices' internal body nodes, which no `.ic` can name, start at 0 V and settle within a few fs: 4 fs into the run every named node was within 0.2 mV of the operating point's value, and vctrl within 1 uV.

Loop bench, `signoff sim signoff/coiquad.toml loop --corner C -j 1`, schematic. The runs of d50625c (before) were made first, on a machine shared with other jobs at a load of about 3. The runs of 6f2ce59 (after) were made with a load of 5 to 6, where the parts that did not change (band rule, pump curve, settling run) cost 1.24 to 1.31 times as much, so CPU seconds across the two columns can't be compared directly. The iterations and time points can.

| ff | d50625c | 6f2ce59 |
|---|---|---|
| band rule, pump curve, settling run (CPU s) | 103, 56, 127 | 135, 73, 164 |
| `pll_core` operating point (CPU s) | 54 | 73 |
| transistor run (CPU s) | 596 | 511 |
| of which the run's own operating point (CPU s) | 30 | none |
| transistor run: iterations, time points, rejected | 74857, 8756, 867 | 54069, 10426, 455 |
| whole bench (CPU s) | 947 | 972 |
| plan miss (ps) | 64.8 | 42.8 |
| correction ratio, early / late | 1.0064 / 0.8674 | 1.0070 / 0.8688 |
| filter change, early / late (mV) | -1.709 / 0.896 | -1.726 / 0.909 |
| count errors of intervals | 0 of 7 | 0 of 7 |

Scaled by the 1.30 of the unchanged parts, the transistor run at ff costs about 390 CPU s at the load of the first run, 34% less, and the bench about 745 s. The iterations of the run fell by 28%.

At tt, where neither the step nor the start changed the cost (37987 iterations and 7454 time points against 38016 and 7453), the bench cost 584 and 729 CPU s in the two runs, from the load alone. The correction ratios went from 1.0296 / 0.8684 to 1.0279 / 0.8685 and the plan miss from 130.6 to 133.1 ps with `uic`. The settling run, lock error (24.6 ppm at tt, -4.2 ppm at ff) and model agreement (3.3% and 2.1%) are unchanged.

At ss the same holds: 33035 iterations and 7027 time points against 33028 and 7024, the bench at 581 and 773 CPU s in the two runs (the unchanged parts 1.25 to 1.5 times as dear in the second), correction ratios 1.1104 / 0.6538 against 1.1102 / 0.6546, plan miss 67.5 against 65.9 ps, 0 count errors of 7, lock error -11.4 ppm and agreement 12.5% in both.

## Newton floor and run lengths

In the clean-clone CI run of 87bcfdd the bench took 866, 876 and 1177 CPU s at tt, ss and ff, of which the transistor run took 409, 386 and 614 and the settling run 203, 198 and 230. Every step of the transistor run sits at its ceiling: at tt 7006 accepted time points over 177.7 ns against the 6830 that 26 ps steps give, 392 of them in each 10 ns. Its cost is therefore the run's length over the step, times the Newton iterations a point, times about 7 us of CPU for each transistor and iteration.

The run's length is set by what it judges. The divider's intervals are counted from the second fb_clk edge after the modulator's release (29.8 ns at tt), and seven of them end at the tenth edge, at 170.0 ns of the 177.7 ns run. Pausing at the first edge after the release would save one reference period but count only six intervals. Ending the run 5 ns after the last reference edge, not half a period, would save 3%, but the settled filter voltage still creeps on with the pump's tail charge there, and the late change would move by 0.3 to 0.6%. Both were left as they are.

The Newton iterations a point do not follow the tolerances. Over the first 10 ns of the tt deck of 87bcfdd:

| change | iterations | time points | rejected |
|---|---|---|---|
| none (reltol 2e-3) | 2217 | 451 | 21 |
| reltol 1e-2 | 2051 | 425 | 0 |
| vntol 1e-4, abstol 1e-9, chgtol 1e-13 | 2025 | 425 | 0 |
| modulator's d_cosim removed, ratio lines held | 2195 | 448 | 21 |
| `option itl4=40` | 2217 | 451 | 21 |

About 4.8 iterations a point stay whatever the tolerance, and the XSPICE bridges do not add to them. What a looser tolerance does save is the steps that the truncation error rejects, which are redone from an eighth of the step.

## Attempts in the CI budget run

7. The transistor run at reltol 5e-3, as in the integer bench's transistor run (rejected). At tt, `signoff sim ... loop --corner tt -j 1` on 530552d and then with the change, on a machine at a load of about 6, gave 6874 time points against 7427, none rejected against 421, and 35247 Newton iterations against 37979 (-7.2%). The correction ratios read 1.0111 / 0.8749 against 1.0110 / 0.8718 and the ring's period moved by 0.3 ps. At ff the copy of the CI run's transistor deck with only that change took 50847 iterations against 54043, but its ring ran at 1347 ps against 1301 ps, 3.5% slow, so fb_clk fell about 0.7 ns further behind the reference each cycle: first early and late phase errors -1803 and 4611 ps against -2480 and 1488 ps, ratios 1.060 / 0.926 against 0.997 / 0.878. At ss the same copy took 32191 iterations against 33031, with the ring 0.26% fast (1296.6 against 1300.0 ps), a late correction ratio of 0.589 against 0.634 and a first late phase error of 1161 against 1413 ps. The tolerance that saves only rejected steps at tt changes the ring at ss and ff, so the run keeps 2e-3 at every corner.
8. The settling run shorter than 2.2 us (rejected). Its 16-cycle error, read from the CI runs' own records by cutting them short (the run is causal, so a shorter run gives the same edges up to its end), settles later than the 0.47 us recorded above, at tt in particular:

| lock error at the end (ppm), settled after (us) | 1.4 us | 1.6 us | 1.8 us | 2.0 us | 2.2 us |
|---|---|---|---|---|---|
| tt, 87bcfdd | +125.3, not | +89.5, 1.55 | +67.2, 1.68 | +3.9, 1.68 | -26.2, 1.68 |
| tt, 0e0fea9 | +111.1, not | +66.9, 1.55 | +36.6, 1.55 | +59.7, 1.55 | -1.6, 1.55 |
| ss, 87bcfdd | -35.8, 0.91 | -14.0, 0.91 | +5.6, 0.91 | +34.1, 0.91 | -20.9, 0.91 |
| ff, 87bcfdd | -96.2, 1.39 | -40.4, 1.39 | -27.7, 1.39 | -48.4, 1.39 | +1.8, 1.39 |
| ff, 0e0fea9 | -94.0, 1.39 | -29.3, 1.39 | -24.5, 1.39 | -12.5, 1.39 | +7.2, 1.39 |

At tt the run settles at 1.55 to 1.68 us, so the lock window of 2.2 us is only just clear of it, and a 1.6 us run would read about 90 ppm against the 100 ppm limit. The model agreement does not move with the length (4.37% at tt from 1.2 us on), since its largest difference comes early.
9. The settling run at reltol 4e-3 (rejected). Over its first 0.5 us at tt it took 2341 accepted time points against 2897 and 12843 Newton iterations, about 19% fewer, but the fb_clk edges moved by up to 48 ps and vctrl by 0.25 mV. Against the agreement's peak of 2044 ps, that could move the agreement by 2.3 points of its 4.4%.
10. `gminsteps=10` on the `pll_core` operating point, so that ngspice skips its dynamic gmin stepping (rejected). At tt the classic gmin stepping failed too and source stepping took 100 CPU s against about 30.
11. The ff operating point's sweep with `itl2=200`, so that each temperature point may take more plain Newton iterations before stepping (rejected). On a copy of the CI run's ff deck it had not finished after 159 CPU s, against 85 s for the sweep as it is.
12. The same sweep in steps of 3.35 C in place of 6.7 C (rejected). It took 49 CPU s and 6121 iterations against 85 s and 9903, but it ended at -36.65 C, short of the corner, and left the divider's registers in another rest state (mod2, mod3 and the cells' internal nodes at the other rail), so the transistor run would start from another first count.

The operating point costs 30, 62 and 85 CPU s at tt, ss and ff because of the stepping each solution needs. At tt the one point at 27 C fails plain Newton and dynamic gmin stepping and is solved by true gmin stepping. At ss that point and one on the sweep to 125 C need stepping, and at ff three of the sweep's eleven points to -40 C (four in a rerun of the same deck) fail dynamic gmin stepping and are solved by true gmin stepping (ngspice logs of 87bcfdd). The final operating points at ss and ff converge directly from the sweep's end.

The band part has no deck to spare. At tt it ran 10 decks, 7 for the band rule, 2 for the secant on the target and 1 for Kvco, and the chosen band then holds exactly the 5 points that the model needs, so a Kvco taken from the secant's points would only move that deck to a fill point. The pump's charge curve is held at its 20 ps ceiling (attempt 5).
