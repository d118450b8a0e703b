# cp: pump leaks with en low at fast and hot (open)

At the crossing of ff models, 125 C and 1.71 V, the pump at code 63 drew 225 nA into out with en low, and the DC match of UP and DN at code 32 spread to 2.7% at out = 0.5 V.
The static select switches are l=0.15 like the pulse switches, and their subthreshold leakage at 125 C feeds the units on the side that should be off.
Lengthening the select switches (and their copies in bias) to l=0.5 brought the leak down to 1.8 nA and the match back within 1.4% at that crossing.
It also slowed the recovery of the rail between select and pulse switch, which moved the pulse charge at tt to an in-phase offset of -613 ps and a 2 ns lag gain of 1.78, so the change was taken back.
The cell keeps l=0.15, so this crossing stays a listed miss. At tt, ss and ff the leak is 0.07 to 9 nA.
