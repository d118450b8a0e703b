# cp: charge per cycle was not linear over the modulator's swing

The modulator moves the pfd lag by about ±5 ns at 400 MHz and -2.9 to +2.3 ns at 800 MHz around the lock offset. We now measure the pump's net charge per reference cycle over ±5 ns with `coiquad/pump.py` `charge_curve` (the pump at code 32 behind its own pfd and bias, out held at 17/36 of vdd, one transient of fifteen lags). The figures below are from the schematic. The nonlinearity is the largest departure from a straight line fitted over the whole sweep, given as lag (charge over the fitted slope). The slopes are least-squares fits of each side and are given as a share of 32 unit currents. The tail is the largest net charge that flows into out in the last 6 ns of a cycle, once every pulse is over.

The source-switched pump gave these figures (commit f4332dc, with the deck of the fix below).

| corner | nonlinearity | DN / UP slope | tail | gain at the offset | offset |
|---|---|---|---|---|---|
| tt | 129 ps | 0.764 / 0.803 (5.0%) | 6.6 fC | 0.854 | -143 ps |
| ss | 143 ps | 0.656 / 0.692 (5.3%) | 4.6 fC | 0.799 | +29 ps |
| ff | 128 ps | 0.813 / 0.851 (4.6%) | 10.2 fC | 0.851 | -283 ps |

Every unit's source node is cut off at the end of each pulse and recharged at the start of the next, so each side leaves a decaying tail, the bias lines are kicked, and the charge depends on the previous cycles as well as on the lag.

## Cause and fix

The pump is now current-steered. Every unit runs all the time, from a source node that never switches, and its drain joins one steering node a side. A pair of switches sends that node's current either to out or to a dummy node. A follower of transistors (native NMOS input pair, lvt PMOS mirror, about 10 uA of tail from ncp) holds the dummy at out, with 8.5 pF of gate capacitance on it. The select and the always-on series device above each bit keep the bias copy's two switches, so the units still mirror the bias block exactly.

We chose this over an offset current that keeps the pfd on one side of zero. At 400 MHz that offset has to exceed 5 ns, so the pump's sources would reach the filter for about a third of every reference cycle, and the pump has no port to switch the offset off at integer ratios.

Attempt 1 steered the units with no cascode (tt, 23 lags, 20 ps step, trtol at its default). The nonlinearity fell to 30 ps, the tail to 0.01 fC and the gain came to 0.991, but the UP slope sat 1.1% under the DN slope while the DC currents differed by only 0.3%. The DN switches work in triode, so the DN steering node (63 unit drains, about 70 fF) follows the dummy. For fb late the dummy gives up the DN current for the whole lag and sags by about I·lag/8.5 pF, and the DN node carries that step into out when it connects, which lowers the UP slope by about the ratio of the two capacitances. The UP switches work as cascodes at mid-window, so the DN side has no such term. A slope step of 1.1% alone reads as 19 ps against the straight line over these lags.

Attempt 2 put a native NMOS cascode (nfet_03v3_nvt w=4 l=0.9, gate on out) between the DN units and their switches. The units' drains now sit about 0.25 V below out whichever way the current goes, and the switched node is the cascode's drain only. At tt the slopes came within 0.7% and the nonlinearity to 12 ps. At ff the deck read 35 ps, but the curve's points scattered by about 0.3 fC from one lag to the next; at a 10 ps step the same circuit read 10 ps. The gain deck and `charge_curve` now run with trtol=1 and a 20 ps step, which reads 10 ps at ff for 61 CPU s against 127 CPU s at 10 ps.

Attempt 3 set all four pfd output drivers to inv_4. The pump's switch gates fell from 63 um to 2 um on upb, so the old inv_8 and inv_4 drivers made the UP and DN reset pulses differ by 40 ps at ff. With equal drivers they differ by 4 ps, and the step in (UP width - DN width - lag) between fb early and fb late fell from 15 to 7 ps at ff.

With all three the pump gives, at code 32 (commit 28b1d88):

| corner | nonlinearity | DN / UP slope | tail | gain at the offset | offset | reset pulse | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 15 ps | 1.003 / 0.996 (-0.7%) | -0.04 fC | 0.993 | +85 ps | 439 ps | 73 |
| ss | 21 ps | 0.950 / 0.942 (-0.9%) | -0.01 fC | 0.980 | +42 ps | 616 ps | 72 |
| ff | 10 ps | 1.000 / 0.996 (-0.4%) | -0.03 fC | 1.020 | +70 ps | 331 ps | 77 |

The CPU figures are for the whole of `charge_curve` (unit deck and transient). The slopes at ss sit near 0.95 because the DC current at code 32 is 0.95 of 32 code-1 units there; the gain, which is taken against that same unit current, is 0.98. The gain spread over the corners fell from 0.80 to 0.85 of the old deck to 0.98 to 1.02, which closes the old item on the pump's gain.

The pump's supply current rose from 5.7 to 23.0 uA at tt (5.4 to 19.6 uA at ss, 6.0 to 26.9 uA at ff), because the UP units run all the time and the follower draws its tail. The DC match of cp_tb improved (0.81%, 1.28% and 0.79% at tt, ss and ff, against 1.13%, 1.39% and 1.02%) and the leakage with en low is unchanged (0.25, 16.5 and 0.07 nA). The pfd deck's reset pulses (fb late / fb early) are 438 / 437 ps at tt, 613 / 614 ps at ss and 331 / 328 ps at ff, against 429 / 463, 607 / 653 and 316 / 343 ps before, so ss stays over 500 ps as listed.

At tt the curve held at out = 0.97 V, near the loop's lock point, gave 16 ps and slopes within 0.7%, and at 1.15 V it gave 23 ps and 1.3%. The gain deck (`benches/cp_gain_tb.sp`, same sweep) reads 15.0, 21.7 and 8.1 ps at tt, ss and ff, with the same gains within 0.004, and costs 143, 140 and 150 CPU s against 102 s for the old eight-lag deck at tt, because its static unit pump and second bias ride along in the longer transient.

The pump's output noise current with both sides connected (`noise_current`, code 32, out mid-window) is 7.2, 6.2 and 8.6 pA/√Hz at 10 kHz and 2.6, 2.4 and 2.8 pA/√Hz at 1 MHz at tt, ss and ff, an estimate from device noise. The share of the period in which it reaches the filter is the reset pulse plus the lock offset plus the tail charge over the pump current, plus the modulator's mean |lag| about the offset, all over 20 ns. Without the modulator that is 0.026, 0.033 and 0.020. The bit-true modulator gives a mean |lag| of 1.44 ns at 405 MHz and 0.73 ns at 795 MHz, which raises the share to about 0.10 and 0.06 at tt.

The loop bench passes at tt (lock 1.9 ppm, correction ratios 0.99 and 0.93, pump gain 1.005, icp_code 17, 966 CPU s) and at ss (lock -24.6 ppm, ratios 0.95 and 0.88, pump gain 0.996, icp_code 23, 952 CPU s), with no count errors. At ff its transistor run stopped before the first cycle: over the free run the ring ran four periods in 2.26 ns, so the planned fb_clk edge came too soon for the clearing edge. vctrl stayed within 6 mV of its 0.977 V preset over those 10 ns, so the fast ring does not come from the pump's charge.

## The pump in spice/

`spice/cp.sp` now holds the current-steered pump as described above, with the cascode at w=2 l=0.5 of commit 73ef25d (at l=0.9 it had widened the DC match of cp_tb to 1.55 to 1.89%), and `spice/pfd.sp` the four inv_4 drivers (commit 12908ca). Its details were drawn again from this description: one steering node a side across all 63 units, steering switches of 2 um (UP, pfet_01v8) and 1 um (DN, nfet_01v8), a five-transistor follower (native pair w=4 l=0.9, since the kit bins native devices only up to l=0.9, lvt mirror w=2 l=2, tail of 26 ncp units) and eight 1.06 pF lvt gate capacitors on the dummy. The bias lines keep their 17 pF. The gain deck (`benches/cp_gain_tb.sp`) now runs the fifteen lags of `charge_curve` from -5 to +5 ns at trtol=1 and a 20 ps step, and prints the nonlinearity, the slope and the tail beside the gain and offset. `coiquad/pump.py` was not changed.

This pump reads higher nonlinearity than that of commit 73ef25d, because its UP and DN slopes differ by 1.2 to 2.3% where that one's differed by 0.9 to 1.1%. A likely cause is given under the last heading. The charge curve (`python3 -m coiquad.pump --curve`, code 32, schematic) gives:

| corner | nonlinearity | DN / UP slope | tail | gain at the offset | offset | reset pulse | pump supply | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 28.0 ps | 1.008 / 0.992 (-1.6%) | -0.06 fC | 1.001 | +92 ps | 439 ps | 26.2 uA | 85 |
| ss | 37.5 ps | 0.957 / 0.935 (-2.3%) | +0.01 fC | 0.965 | +100 ps | 616 ps | 22.4 uA | 69 |
| ff | 21.4 ps | 1.005 / 0.992 (-1.2%) | +0.05 fC | 1.013 | +74 ps | 332 ps | 30.5 uA | 66 |

At tt the block decks pass: `make cp` (UP/DN match 0.77%, 0.25 nA with en low), `make pfd` (reset pulses 438 and 437 ps, upb skew 4 ps), `make cp_gain` (28.0 ps, gain 1.001 at +92 ps, tail 0.05 fC, 131 CPU s) and `make bias` (start-up 7.2 us with the pump as its load). These decks were not run at ss and ff.

The model bench (`make phase-noise`, commit 12908ca, schematic) reads the folding term well inside its 8 ps:

| corner | folding at 405 MHz | folding at 795 MHz | pump term at 405 / 795 MHz | pump duty at 405 / 795 MHz |
|---|---|---|---|---|
| tt | 2.6 ps | 2.0 ps | 2.8 / 2.0 ps | 0.099 / 0.063 |
| ss | 3.7 ps | 3.0 ps | 3.3 / 2.3 ps | 0.108 / 0.072 |
| ff | 0.1 ps | 0.9 ps | 2.4 / 1.7 ps | 0.093 / 0.057 |

The loop bench (`make loop`, signoff sim, commit 12908ca) passes at every corner with no count errors:

| corner | band, icp_code | pump gain | lock | early / late correction |
|---|---|---|---|---|
| tt | 33, 17 | 1.018 | 14.1 ppm | 1.04 / 0.88 |
| ss | 37, 24 | 0.976 | 69.5 ppm | 1.09 / 0.73 |
| ff | 27, 13 | 1.034 | 2.1 ppm | 0.54 / 0.71 |

The ff ratios are low because of the starting state described next. The same bench run outside signoff (`benches/loop.py` with the Makefile's environment) gave 16.3 ppm and 1.04 / 0.88 at tt but failed at ss, for the same reason.

## The loop bench's starting state

The transistor cycles start from the state deck's voltages (`core_state` in the loop bench), which is solved at 27 C and followed to the corner's temperature by a `dc temp` sweep. Where a point of that sweep fails gmin and source stepping, ngspice falls back to a 150 ns transient operating point, and the point it returns is not a DC solution. Every later point starts from it, and the last one becomes the `.ic` of the transistor cycles. Which point falls back depends on the whole netlist and on ngspice's compatibility mode (signoff sets `ngbehavior=hsa`), so the outcome can move with any change of the circuits.

A run of `benches/loop.py` on commit 12908ca at ss, outside signoff, failed exactly as the ff run of commit 28b1d88 did: the free run's ring ran four periods in 3.04 ns, and the planned fb_clk edge came too soon for the clearing edge. Its state sweep had fallen back at 41 C, and from there to 125 C it carried nbias at 1.08 V where the bias block's own operating point at ss is 0.762 V. The same free run, repeated with the bias nodes saved, started with nbias at 1.078 V and pbias at 0.783 V, still had nbias at 1.032 V at 16 ns, and its ring ran at 544 ps a period against 1.30 ns. The bias block alone, started from those voltages, solves to nbias 0.762 V, so the high nbias is not a second operating point of the bias.

At ff the state sweep of the signoff run fell back five times, and every point from -19.9 C down followed a fallback. The state handed to the transistor cycles had the V/R node of the bias block (`xbias.ref_top`) at 0.80 V against vref_hi of 1.26 V, the four output buffers latched with their outputs at vdd, and the dummy 55 mV above out. The pump thus started at about two thirds of its current, and the 17 pF on its bias lines hold such an error for microseconds. That fits the low ff ratios (0.54 and 0.71). The same transistor cycles outside signoff, where the state deck solved without a fallback, gave 1.05 and 0.94 at ff.

We tried two changes of the state deck on the transistor cycles alone, outside the project. Holding nbias and `xbias.ref_top` with the other presets, at the values of the vco bench's own operating point for the corner (0.762 and 1.137 V at ss), let the ss state deck solve by gmin stepping with no fallback, and the run that had failed passed (ring period 1.30 ns, plan miss 40 ps, no count errors, ratios 1.09 and 0.73). At ff in signoff's compatibility mode the same holds did not help. The sweep still fell back six times, and with ref_top held the V/R amplifier has no feedback, so pcp ended at 1.57 V with the UP units off. Temperature steps of 2 C in place of 7 C, with no holds added, fell back four times in the first twelve points at ff, so finer steps do not help either.

The loop bench now solves the sweep's end once more by an operating point at the corner's temperature, with no transient fallback, and stops unless the bias block's five lines lie within 5 mV of the block's own operating point at the corner (doc/failures/loop-core-state-pump-bias.md). The 17 pF on the pump's bias lines do make a wrong starting state of the V/R loop last for microseconds.

## What is left

- At ss the curve departs by 37.5 ps, mostly the 2.3% slope difference, against 22 ps for the pump of commit 73ef25d. The folding term stays at 3.7 ps.
- The dummy does not return to out within a cycle. In the tt curve its mean over each cycle runs from 0.862 V at -5 ns of lag to 0.840 V at +5 ns with out at 0.850 V, and the DN units' drains follow it by 7 mV, so the follower settles slowly against its 8.5 pF and the dummy carries the parked charge of one cycle into the next. The steering nodes then carry a step that depends on the lag into out when they connect, which is the likely source of most of the slope difference. A faster follower, or a smaller dummy capacitance with more tail current, is the next thing to try.
- The UP side relies on its switches working as cascodes, which holds while out is below about 1 V.
- The follower's offset sets most of the lock offset (+74 to +100 ps).
- The dummy's 8.5 pF and the cascode add about 1200 um2 of gate area to the pump, and the bias lines still carry 17 pF each, although the source nodes no longer switch. In a trial with two gate capacitors a line (2.1 pF) the tt curve was unchanged (27.8 ps, slopes 1.008 / 0.992, gain 1.001), so the holds could shrink, which would also shorten the bias start. That trial was not run at ss or ff, nor in the loop bench.
