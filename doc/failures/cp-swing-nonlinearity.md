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

## What is left

- The loop bench fails at ff as told above, and its cause is open.

- At ss the curve still departs by 21 ps. Most of it is a step of about 0.25 fC between -125 and +125 ps of lag, together with the 0.9% slope difference.
- The UP side relies on its switches working as cascodes, which holds while out is below about 1 V. Near the top of the window the UP steering node follows the dummy again (23 ps at 1.15 V).
- The follower's own offset puts the dummy 49 mV above out at 0.45 V, 21 mV at 0.85 V and 14 mV below it at 1.25 V at tt, which sets most of the lock offset (+42 to +85 ps).
- The dummy's 8.5 pF and the native cascode add about 1200 um2 of gate area to the pump.
- With the l=0.9 cascode the DC match of cp_tb widened to 1.55%, 1.89% and 1.35% at tt, ss and ff, because the DN units' drains sat 0.25 V below out. The cascode is now w=2 l=0.5 (commit 73ef25d): match 0.77%, 1.24% and 0.75%, and the curve gives 19, 22 and 15 ps, slopes within 1.0%, 1.1% and 0.9%, tails under 0.05 fC and gains 1.009, 0.976 and 1.016. The loop bench has not been run on this version. The source-switched pump passes the loop bench at ff (commit f4332dc, lock 8.3 ppm, ratios 0.78 and 1.04), so the ff miss comes with the current-steered pump.

## Status

Because of the loop bench's failure at ff, `spice/cp.sp`, `spice/pfd.sp` and `benches/cp_gain_tb.sp` still hold the source-switched pump, its pfd drivers and the eight-lag gain deck. The figures above for the current-steered pump come from its own commits (28b1d88 and 73ef25d), which are not in the project's circuits. `charge_curve` and `noise_current` in `coiquad/pump.py` measure whichever pump the netlist holds, and the model bench reads them.
