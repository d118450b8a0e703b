# vforce: weak high-side gate

A single 10 um pmos in the high gate measured 900 ohm at tt with vctrl at 1.2 V, about four times the hand estimate. Its well sits at vdd while its source is at vref_hi, and the 0.6 V of back bias lifts its threshold to within a few hundred millivolts of the 1.2 V gate drive. The nmos beside it is off at that voltage, so nothing else helps, and the margin shrinks further at ss, -40 °C. We widened the pmos to four 10 um fingers (at l=0.18, see the leakage note), which gives 330 ohm at tt and 1.3 kohm at ss, -40 °C, where 50 pF still settles to 2 mV in 0.66 us.
