# cp: charge per unit phase error was not Icp around lock

The pump deck measured its gain only as the extra charge for a 2 ns lag, with two pumps and three static pumps on one bias. It read 1.22, 0.98 and 1.29 times Icp at tt, ss and ff. We then measured the net charge per reference cycle behind the pfd, with one pump on its own bias, out held at 0.85 V and the fb lag stepped from -800 to 600 ps. At tt the old pump showed two faults.

First, every cycle the enabled units' source nodes swing about 0.25 V, and their gate capacitance kicked pcp by about 0.1 V and ncp by about 0.08 V. The bias block needed well over 100 ns to restore them, so the charge per cycle was still drifting after five cycles and hardly changed between -800 and 0 ps of lag. Measured this way over -1.6 to 0.6 ns, the old pump balanced near -390 ps at tt with a slope near 0.75 of Icp, and near -710 ps at ff with 0.50. At ss its net charge never fell below zero. Gate capacitors on pcp and ncp in the pump now hold the kicks to a few mV. With 8.5 pF on each line the gain at tt was 0.87, and with 17 pF it is 1.0, because a kick of 10 mV still cut the units' current during the pulse by over 10%.

Second, the slope jumped at zero lag. It was 0.76 of Icp while DN was the wider pulse and 1.6 to 3 while UP was. The UP source node recharges through the select and UP switches with a time constant of about 0.2 ns, so at the end of a 420 ps reset pulse it was still rising, and each extra picosecond of UP added that recharge current to the unit current. With the decoupling alone the balance point sat on this kink (-31 ps) and the gain over 300 ps either side read 1.74.

The UP select, switch and dummy are now twice as wide (1 um a unit, and the bias copies likewise). The UP node then settles inside the reset pulse at tt and ss. Its larger tail moved the balance point below -800 ps, so a 4.4 fF MIM capacitor a unit on each DN source node now matches the DN tail to the UP tail.

| corner | gain before (2 ns lag) | gain now | offset now | UP/DN match | leak, en low |
|---|---|---|---|---|---|
| tt | 1.22 | 1.006 | -22 ps | 1.13% | 0.25 nA |
| ss | 0.98 | 0.874 | +32 ps | 1.39% | 16.6 nA |
| ff | 1.29 | 1.072 | -180 ps | 1.02% | 0.07 nA |

What is left:

- At ff the reset pulse is near 300 ps and the UP node still has not settled at its end. The slope from 0 to 200 ps is 2.2 times Icp, so the kink sits 180 ps above the balance point. A 1.5 times wider UP path cut it to 1.2 times Icp but moved the balance point below -800 ps, and a wider select alone with a narrower switch kept it.
- The UP select switches leak twice as much, 16.6 nA at ss against the deck's 20 nA.
- The pfd's up and upb drivers now see twice the gate load. The pfd deck's early reset pulse at ff fell from 310 to 293 ps, below its 300 ps floor, and the upb skew rose from 44 to 99 ps. With inv_8 for the pfd's up and upb drivers the pfd deck passes at ff again (316 and 343 ps, skew 33 ps), and the pump's gain reads 0.92 at tt (-85 ps) and 1.02 at ff (-243 ps).
- In a pump deck where a second pump shared the bias lines, so that they held 34 pF in place of 17, the lock offset at tt moved from -86 to +1 ps and the gain at code 32 from 0.92 to 1.02 (cp_gain deck, tried while the pump deck was split in two). The hold on the bias lines is still a lever on both, at the cost of area and start-up time.
- The 17 pF on each line slows the bias at power-up. The UP and DN currents at code 32 reach 1% of their final value 12 and 14 us after a 100 ns supply ramp at tt, against 37 and 152 ns before.

Smaller PMOS units (w=0.42 l=3.6) cut the source node's capacitance by 2.8 times, but they broke the 2% UP/DN match at 1.2 V (-2.3%) and left the DN tail unmatched, so they were not kept.

The current-steered pump (see the failure note "cp: charge per cycle was not linear over the modulator's swing") has no floating source node, so neither fault above is left. Over ±5 ns its gain around the lock offset is 0.993, 0.980 and 1.020 at tt, ss and ff, and the offset +85, +42 and +70 ps (charge curve deck, commit 28b1d88, schematic).
That pump is now in `spice/cp.sp` (commit 12908ca). Drawn again from that note's description, it gives 1.001, 0.965 and 1.013 at tt, ss and ff on the charge curve deck, and 1.018, 0.976 and 1.034 in the loop bench's own measurement.
