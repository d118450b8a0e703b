# loop: the early-fb correction falls short of the pump charge

In the transistor cycles the six cycles with fb_clk early must pull the filter down by about the pump current times the summed phase errors over the filter capacitance, and the three late cycles must push it up by the same measure. We gate the ratio of the two at 0.5 to 2. The late cycles gave 0.93 to 1.0 of the expected charge at every corner, but the early ones gave 0.85 at ff, 0.54 at tt and only 0.056 at ss (-0.17 mV on 59.3 pF against -3.0 mV expected, band 37, icp_code 32).

Reading the settled filter voltage at the midpoint between reference edges gives the charge of each cycle. At ss the zero-error clearing edge just before the measured cycles put +35 fC on the filter, and the early cycles then gave +19, +7, -2, -9, -10 and -16 fC where -21 to -38 fC were expected. The pump delivers a large UP charge in its first pulses from rest, which dies away over about five cycles. A fit over the later cycles still shows about 0.4 of Icp per unit phase error plus 9.8 fC a cycle net UP at ss (930 ps of Icp), 0.75 plus 4.3 fC at tt and 0.95 plus 1.4 fC at ff. The steady part is the pump's known in-phase charge from its source-node tail (about 5 fC a cycle at tt and 9 fC at ss in the pump deck).

The bench is not changed for this, because the ratio is what the pump delivers in its first cycles from rest, which is what the loop sees when it is closed after calibration. What is left is in the pump: its first pulses from rest and its in-phase charge. Its incremental gain around the lock offset, measured on the pump itself, should be compared with the 0.4 to 0.95 found here. Until then the early ratio fails at ss.

The pump then got 17 pF of gate capacitance on each bias line, wider UP switches and matched DN source nodes (doc/failures/cp-incremental-gain.md), so its bias lines no longer take the kick of its first pulses. In the CI run of commit 0987a27 the early and late ratios were 0.78 and 0.82 at tt, 0.68 and 0.66 at ss, and 0.76 and 0.92 at ff, all inside the bound.
