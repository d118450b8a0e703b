# vforce: off leakage at ff, 125 °C

The first cut used pfet_01v8 at l=0.15 in both gates (10 um on the low side, two 10 um fingers on the high side). It met the 1 nA limit at ss, 125 °C, 1.71 V (0.15 nA), but at the ff, 125 °C, 1.71 V crossing `vforce_tb` read 9.3 nA with vctrl at 1.5 V. With vctrl that close to vdd, the off pmos sees only 0.2 V of reverse gate drive, and at l=0.15 its threshold has rolled off far enough for subthreshold current to dominate. The low gate's pmos carried about 7.7 nA of it and the high gate's about 1.5 nA. We moved every pmos of the gates to l=0.18 and cut the low gate's pmos to 4 um, since the nmos does all the work there. The leakage at that crossing is now 0.26 nA and nearly flat over vctrl, so it is junction current from the pmos drains into the well.
