# loop: the early-fb correction is only half the pump charge at tt

In the transistor cycles at tt (band 32, icp_code 20, 7.80 uA) the six cycles with fb_clk early moved the filter's settled voltage by -1.24 mV, 0.54 of the pump current times the summed phase errors over the filter's 52.9 pF. The late cycles that followed gave 1.01 of theirs, and at ff the two ratios were 0.85 and 1.05 (runs with four late cycles). The bound we gate on is 0.5 to 2, so tt passes by a small margin.

Reading the settled voltage at the midpoint between reference edges gives the charge of each cycle. Over the measured cycles it fits 0.75 of Icp times the phase error plus 4.3 fC a cycle net UP at tt (556 ps of Icp), and 0.95 plus 1.4 fC at ff. The net UP charge is the pump's known in-phase charge from its source-node tail (about 5 fC a cycle at tt in the pump deck), which works against every DN correction and with every UP one. On top of that the pump's first pulses after the operating point carry extra charge: the zero-error clearing edge just before the measured cycles put 18.7 fC on the filter at tt and 6.9 fC at ff, and the first early cycle still gave +1.7 fC where -16 fC was expected.

Nothing is changed in the bench for this: the ratio is what the pump delivers in its first cycles from rest, which is also what the loop sees when it is closed after calibration. The pump's incremental gain around the lock offset, measured on the pump itself, should be compared with the 0.75 and 0.95 found here.
