# ring: top code short of 1.8 GHz at ss

The bare oscillator (v2i and ring without wire loads) at band code 63 and vctrl at vref_hi ran at 1461 MHz at ss (1.71 V, 125 °C), short of the 1.8 GHz that leaves room for an extracted ring. Each ring node carried a start-up MIM capacitor of about 11 fF, and the core PMOS were `pfet_01v8_lvt` at l=0.35, whose gates were most of the node load. The table below gives the variants that were run, all bare at ss, code 63 and vref_hi.

| variant (every one without the start-up capacitors but the first) | MHz |
|---|---|
| as built | 1461 |
| capacitors removed, nothing else changed | 1779 |
| head units w=8 and switches w=4 | 1805 |
| main NMOS l=0.18 | 1789 |
| main NMOS l=0.15 | 1926 |
| feedforward ratio 0.6 | 1949 |
| core PMOS `pfet_01v8` at l=0.15, ratio 0.8 | 2197 |
| the same at l=0.18 | 1917 |
| the same at l=0.2 | 1750 |
| the same at l=0.3, main NMOS l=0.15 | 1350 |
| PMOS at l=0.18, ratio 0.8, head units w=6, switches w=4 (kept) | 1965 |

A ratio of 0.6 left the lowest band with a standing gap offset (see the note on the odd mode), and NMOS at the minimum length raise the flicker noise, so neither was kept. The regular-Vt PMOS at l=0.18 keeps the NMOS at l=0.2 and also lifts the core supply in the lowest band, which the odd mode needed. The PMOS speed falls steeply between l=0.15 and 0.2, so we took l=0.18, which keeps 9% margin with the head change below, rather than the fastest length. The head units went from w=4 to w=6 (the v2i diodes are copies) and the switches from w=2 to w=4, which left 0.34 V across the head and 14 mV across the switch at the top code and added about 3% at vref_hi.

## Lost again to the drift repair

v2i's fixed part now copies a current that falls about 30% from -40 to 125 °C, so that a band holds its target over temperature (see the note on band drift). The ss corner runs at 125 °C, where that current is lowest, and the vco bench in the clean-clone CI run of 180bc96 read the bare top code at vref_hi at 1782 MHz at ss (2188 at tt, 2701 at ff), against 1961 MHz before and the 1.8 GHz planned. The ring itself is unchanged. What is left is to raise the top code's current at 125 °C without giving back the drift: more linear-part current at vref_hi, which the v2i limit (1.35 times the window top) leaves little room for, or a shorter core PMOS, whose flicker noise the model will weigh. It is listed as `ring_top_speed_ss`.

A try after the CPU repairs (vco bench at tt, ss and ff on commit a857971 with the core PMOS, main and feedforward, at l=0.17 in place of 0.18, run outside CI): the bare top code at vref_hi reached 1870 MHz at ss (2291 at tt, 2763 at ff), and every start still passed (worst gap 0.25 degrees). But the faster ring moved the rule's lowest band down (codes 27, 30 and 22 at tt, ss and ff, against 28, 32 and 23), where v2i's linear part carries a larger share of the current, and the drift room fell from +2.83 to -0.78% at tt and from -1.18 to -5.82% at ff (+8.17% at ss). The bands' hold over temperature was worth more than 70 MHz of top speed at ss, so l=0.18 was kept. The speed has to come with a drift repair of the lowest band, or from the head source.
