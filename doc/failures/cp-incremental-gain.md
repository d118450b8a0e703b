# cp: charge per unit phase error was not Icp around lock

The pump deck measured its gain only as the extra charge for a 2 ns lag, with two pumps and three static pumps on one bias. It read 1.22, 0.98 and 1.29 times Icp at tt, ss and ff. We then measured the net charge per reference cycle behind the pfd, one pump on its own bias, out held at 0.85 V, with the fb lag stepped from -800 to 600 ps. At tt the old pump had two faults.

First, every cycle the enabled units' source nodes swing about 0.25 V, and their gate capacitance kicked pcp by about 0.1 V and ncp by about 0.08 V. The bias block needed well over 100 ns to restore them, so the charge per cycle was still drifting after five cycles, and it was almost flat from -800 to 0 ps of lag. The balance point was near -390 ps. We put 8.5 pF of lvt gate capacitance on each of pcp (to vdd) and ncp (to vss) in the pump, and the kicks fell to about 12 mV.

Second, the slope jumped at zero lag. It was 0.76 of Icp with DN the wider pulse and 1.6 to 3 with UP the wider pulse. The UP source node recharges through the select and UP switches with a time constant of about 0.2 ns, so it was still rising at the end of a 420 ps reset pulse. Each extra picosecond of UP then added the recharge current to the unit current. With the decoupling alone the lock offset moved onto this kink (-31 ps), and the gain over 300 ps either side read 1.74.

The UP select, switch and dummy are now twice as wide (1 um a unit, the bias copies likewise). The UP node then settles inside the reset pulse and the kink is gone, but the larger UP tail moved the balance point below -800 ps. A 4.4 fF MIM capacitor a unit on each DN source node matches the DN tail to the UP tail and brings the balance point back.

| corner | gain before (2 ns lag) | gain now (300 ps either side of the offset) | offset now |
|---|---|---|---|
| tt | 1.22 | 0.87 | -120 ps |
| ss | 0.98 | 0.81 | -117 ps |
| ff | 1.29 | 0.71 | -271 ps |

The slope still rises with the lag, from about 0.6 of Icp at -800 ps to 1.0 at 500 ps at tt, and the gain at ff is near the deck's 0.7 floor. The trim and the loop model should use the measured gain of each corner. Smaller PMOS units (w=0.42 l=3.6) cut the source node's capacitance by 2.8 times but broke the 2% UP/DN match at 1.2 V (-2.3%) and left the DN tail unmatched, so they were not kept. A wider UP select alone moved the offset to -790 ps and kept the kink.
