# phases bench: ten samples took a quarter of the CI time

The phases bench runs once for each of the ten mismatch samples at tt, and its samples took 356 to 493 CPU s each in the last clean-clone CI run, about 73 CPU-minutes. Almost all of that is the one deck that runs 800, 600 and 400 MHz, about 286 ns of transient at a step of 1/32 of the 800 MHz period. The plan (about 32 CPU s) and the nominal operating point (about 20) come before it.

## Cause

ngspice's truncation error control, not the step, set the time points. On the 800 MHz transient of sample 1 (166 ns, the deck of `signoff sim signoff/coiquad.toml phases --corner tt --samples 3` on 0e0fea9, run again outside signoff with `rusage`), ngspice took 5634 time points where the step allows 4256, rejected 1711 more, and spent 38263 Newton iterations on them, about five an attempt. Raising the iteration limit (`itl4=40`) gave the same counts to the last digit, so the rejections are truncation ones. The default sparse solver took as many iterations as KLU and 14% more time.

## Attempts

All were run on copies of that deck of sample 1, from the same operating point and start.

| run of 800 MHz from the operating point | length | accepted | rejected | Newton iterations | CPU s |
|---|---|---|---|---|---|
| bench as it was: step 1/32 of the period, trtol 7 | 166 ns | 5634 | 1711 | 38263 | 171 |
| step 1/16, trtol 7 | 450 ns | 14407 | 6806 | 111179 | 506 |
| step 1/8, trtol 7 | 450 ns | 14433 | 6863 | 111443 | 515 |
| step 1/8, trtol 50 | 450 ns | 2898 | 14 | 29369 | 132 |
| step 1/32, trtol 14 | 166 ns | 4811 | 826 | 32850 | 148 |
| step 1/32, trtol 50 | 166 ns | 4265 | 0 | 27133 | 112 |

1. Settling on a coarse step and measuring on a fine one. At trtol 7 a longer step bought nothing, since the truncation control held the step near 31 ps whatever the ceiling, and rejected more. At trtol 50 and 1/8 of the period the steps were long, but the outputs' duty read 0.7 to 1.3% below the run at trtol 7 and the regulators followed that error: at 440 ns vadj stood 25 to 85 mV above that run's and still rose, where the run at trtol 7 had settled within 3 mV after 250 ns. So the regulators' levels do not integrate well on a coarse step, and a fine run from that state would have to settle all over again.
2. trtol 14 at the bench's step cut a third of the rejections and still varied the step, and moved vadj by up to 2.6 mV from the bench's run at 166 ns.
3. trtol 50 at the bench's step gives exactly one step a time point and no rejections. vadj of the four phases stayed within 2 mV of the bench's run all through the 166 ns, the duty within 0.05%, and the quadrature error read 3.97 degrees at 166 ns against 4.14 at trtol 7 and 4.05 with the sparse solver instead of KLU.

The regulators of the run at a step of 1/8 with trtol 7 settled near 250 ns, 1015, 1032, 1019 and 991 mV for sample 1, and then drifted down by 1 to 3 mV up to 440 ns. The bench's 166 ns leave 2 to 4 mV of vadj to go.

## Fix

Every transient of the run now uses trtol 50, so ngspice steps at the bench's 1/32 of the 800 MHz period throughout, and each transient prints ngspice's counts (`rusage all`) in the log. The schedule, the start and the windows are unchanged.

## Result

`signoff sim signoff/coiquad.toml phases --corner tt --samples 3 -j 2` (schematic), on 0e0fea9 and on cdb1cda an hour apart, with other work sharing the machine:

| sample | quadrature at 800, 600, 400 MHz (degrees) | duty error (%) | time points of the run | CPU s (run / whole bench) |
|---|---|---|---|---|
| 1 before | 4.135, 3.564, 3.522 | 1.285 | 9314 | 406 / 458 |
| 1 | 3.969, 3.588, 3.613 | 1.361 | 7376 | 245 / 287 |
| 2 before | 1.004, 1.299, 1.539 | 1.392 | 9229 | 372 / 422 |
| 2 | 1.006, 1.119, 1.282 | 1.321 | 7378 | 228 / 277 |
| 3 before | 1.897, 1.594, 1.778 | 0.982 | 9266 | 345 / 396 |
| 3 | 1.848, 1.784, 1.846 | 1.035 | 7376 | 173 / 214 |

The time points are the rows each run wrote (every accepted point). The figures moved by up to 0.26 degree and 0.08% of duty, less than the moves between the two halves of the old bench's own windows (up to 0.48 degree and 0.31%), which its unsettled regulators leave. Those moves are now 0.09 to 0.33 degree and 0.03 to 0.32%. A run of the 800 MHz transient of sample 1 at 1/48 of the period with trtol 50 read 3.935 degrees at 166 ns against 3.969 at 1/32, with vadj within 1.8 mV, and at 122 CPU s it still cost less than the old run at 1/32.

Each transient after the first starts with an operating point found by gmin stepping, which took about 28 CPU s of the 600 MHz transient's 69 s in sample 1 and 7 s of the 400 MHz one's 58 s (`Total analysis time` against `Transient analysis time` in the log). That is the next place to look.

## Operating points of the later starts

Every transient begins with the operating point of its preset start, in which the ring nodes, gates, vadj and averages are held by `.ic`. From the nominal guesses that point needed gmin stepping: in samples 1 to 3 (the deck of `signoff sim signoff/coiquad.toml phases --corner tt --samples 3 -j 1` on 530552d, with `rusage all`) the 800 MHz start took 849, 2182 and 1159 Newton iterations, the 600 MHz start 5919, 1650 and 1298, and the 400 MHz start 1499, 1722 and 785, against about 6 a time point in the transients themselves. The gates of the preset start sit above their switching points, so every buffer chain is at its rails and every divider cell clocked, while the guesses come from the operating point with the chains at their middles.

| attempt | later starts' Newton iterations (600, 400 MHz) | figures against 530552d |
|---|---|---|
| guesses from the 800 MHz start | 15 to 30 | sample 2 at 600 MHz 0.019 degree and 0.014% off |
| the same, each later start solved twice | about 55 and 50 (both solutions) | see below |

1. Guesses from the 800 MHz start. The first transient keeps every guessed node, and its start becomes the guess of the later starts through parameters of the `.nodeset` lines, since a reset keeps no solution. Each later operating point then converged at once, but in sample 2 the ring's core (xring.vcore) at the 600 MHz start came out 1.16 mV from where gmin stepping put it, inside ngspice's relative tolerance, and a run at reltol 1e-6 agreed with the gmin stepping to the microvolt. The 600 MHz gaps moved by up to 0.024 degree. Not kept alone.
2. Each later start solved twice. A run of two steps from those guesses finds the start, and its solution becomes the guesses of the run that is measured. From 1.16 mV off, the second solution lands 6.5 uV from the one at reltol 1e-6. Kept.

The 800 MHz start keeps its gmin stepping, since no guess near its flipped chains is at hand before it, and so do the operating points of the nominal deck and, in sample 1, the run's first operating point.

Samples 1 to 3 of `signoff sim signoff/coiquad.toml phases --corner tt --samples 3 -j 1` (schematic), on 530552d and with both later starts solved twice, counted from `rusage all` in the run's log (the run's first operating point prints no count):

| sample | Newton iterations of the starts, before / after | of the transients, before / after | quadrature (degrees) and duty error (%), before / after |
|---|---|---|---|
| 1 | 8267 / 888 | 50955 / 51544 | 3.969, 1.361 / 3.969, 1.361 |
| 2 | 5554 / 2220 | 50181 / 50368 | 1.006, 1.321 / 1.006, 1.316 |
| 3 | 3242 / 1198 | 53125 / 53547 | 1.848, 1.035 / 1.848, 1.035 |

The 800 MHz figures are unchanged to the last digit, since that start is solved as before. Samples 1 and 3 read every 600 and 400 MHz figure within 0.001 degree and 0.001%. Sample 2 reads its 600 MHz figures within 0.003 degree, but at 400 MHz its gaps moved by up to 0.039 degree (quad_error_400_deg 1.282 to 1.315) and a duty by 0.028%, which moved its duty error from 1.321 to 1.316%. That start agreed with the old one within 2.2 uV on every saved node, and the waveforms part only later in the run, so the 400 MHz figures of that sample carry about 0.04 degree of numerical spread of their own. The two extra short runs add two circuit loads a sample, and the transients took 0.4 to 1.2% more Newton iterations.

The CPU time of a sample moved more with the host than with this change. Whole samples 1, 2 and 3 cost 398, 382 and 418 CPU s before and 363, 363 and 398 after on a machine at a load of 7, but the old bench run again next cost 328, 315 and 351, and the new one after that 422 and 414 for samples 1 and 2, its unchanged plan and nominal deck 20 to 50% dearer than in the run before. The counts above are the comparison to trust. At about 6 ms a Newton iteration they are worth about 40, 19 and 11 CPU s for samples 1 to 3, less about 3 s for the two extra circuit loads, so between 3 and 12% of a sample, short of the quarter that was aimed at. The rest of a sample is the three transients (about 51000 to 54000 Newton iterations), the plan (about 30 CPU s) and the nominal deck (about 16 CPU s), none of which this change touches.

Other attempts on the same decks, none kept:

- reltol 2e-3 on the 800 MHz transient of sample 1: 25901 transient Newton iterations against 26284, and the quadrature error read 3.971 degrees against 3.969. The iterations are not held by the tolerance.
- The nominal deck's operating point from the vco bench's guesses (bias, v2i, ring and buffers at band 32): 2363 Newton iterations against 2361 without them, with the same gmin stepping. Its own solution as guesses took 9 iterations, so it is the regulators and divider cells that lack a guess.
- The head current's DC sweep needs dynamic gmin stepping at every one of its 15 points (3171 Newton iterations, about 4 CPU s). itl2=200 gave the same currents and 3197 iterations.
- Source stepping in place of gmin stepping (`optran 1 0 1`): it failed on the run's first operating point, and the transient operating point that followed cost more than two CPU-minutes.

## The start of the settled 800 MHz run

Once 800 MHz was read only after its regulators had settled by the bench's bound (10 mV/us of vadj between the halves of the 12-cycle window), the ten samples cost 490 to 823 CPU s each, 94 CPU-minutes in all, in the fresh-clone CI run of d58de62 (schematic), and that run took 262 CPU-minutes against the 240 that two cores can run in 120 minutes. The 800 MHz run settled in its first block of 280 cycles in eight samples and needed 373 and 559 cycles in the other two.

Cause: the start, not the regulators' own offsets. In that run the regulators settled 4.6 mV above their preset rise on average, the averages 17 to 24 mV below the operating point's, where they started, and the gates' means about 10 mV above theirs. The ring nodes started 0.05 V either side of their middle and took some ten cycles to reach their swing, over which the outputs ran long and the averages rose by a further 15 to 20 mV. The integrators took that as duty error: vadj dipped by 10 to 15 mV over the first 40 cycles and took 200 to 300 cycles to come back. The bench's own rate at 150 cycles read 42 to 85 mV/us in the ten samples.

Fix: the ring and the gates start 0.2 V either side of their middles, near the running swing, the averages 21 mV below the operating point's, vadj 0.1755 V above it and the gates 0.84 of that above theirs, all from where the ten samples of that run settled. The first block is 240 cycles, and further blocks of 40 cycles follow, up to eight, so the longest run (664 cycles) is not shorter than before (652).

Result, `signoff sim signoff/coiquad.toml phases --corner tt --samples 6 -j 6` with that start and a first block of 280 cycles: the rate at 150 cycles read 17 to 26 mV/us, and at 240 cycles 2 to 9 mV/us in all six samples. The settled quadrature error moved by at most 0.03 degree against the run of d58de62 (1.112, 3.363, 1.642, 2.538 and 0.439 against 1.080, 3.390, 1.654, 2.556 and 0.423 degrees in samples 1, 2, 4, 5 and 6), and the settled duty by at most 0.024%. Sample 3, whose vadj drifts by about 1 mV every 100 cycles long after the rest have settled, again needed more than its first block. The 600 and 400 MHz figures, read 16 cycles after their starts with the regulators still moving, changed with the start (the largest duty error of sample 1 over the three frequencies 1.03% against 1.44%), as `phases_regulator_settling` in `signoff/pending` says they can.

With that start, the fresh-clone CI run of f4b627b (schematic) settled nine samples in their first block, and sample 10 had not settled after 664 cycles: its vadj swung by about 4 mV over some 270 cycles (38.9 mV/us at the end, against the bound of 10). Its ring ran at 801.3 MHz, 31.95 steps of the plan's step (39.06 ps), so its edges crept across the time grid by a twentieth of a step a cycle, and the duty that its regulators saw beat with that creep. The bench now runs the first 25 cycles at the plan's step, takes the sample's own period from their last 12, and steps the rest of the run at 1/32.5 of it, so that the edges alternate between two places on the grid. In `signoff sim signoff/coiquad.toml phases --corner tt --samples 10 -j 8` with that step, every sample settled in its first block (253 cycles), sample 10 included. The settled quadrature errors moved by up to 0.22 degree against the CI run at the plan's step (1.199, 3.427, 1.251, 1.754, 2.408, 0.513, 0.776 and 2.070 against 1.103, 3.375, 1.472, 1.652, 2.567, 0.452, 0.718 and 1.931 degrees in samples 1 to 8), which is the size of the grid's own error on the regulators' settled levels.
