# ring: uneven phase gaps in the lowest band

At tt, band code 14 with vctrl at vref_lo (about 283 MHz), a run started from the latched state 0101 settled within 10 ns but with phase gaps alternating near 66° and 115°. The pair p0 and p180 swung from 0.01 to 0.76 V while p90 and p270 swung from 0.07 to 0.85 V, so the two feedforward pairs ran at different levels. At code 37 and vref_hi (about 1.09 GHz) the same start gave gaps within 0.2° of 90°. The cause is not settled yet. The node highs put the core supply near 0.85 V in that band, close to the sum of the two thresholds, where we suspect a small difference between the pairs can persist. At ff the same band settles with gaps of 58° and 122°, both from power-up and from the latched state, so the lowest table band fails the start-up check (gaps between 60° and 120°) there. The lowest band never serves 800 MHz, but it does serve 400 MHz, where the duty row applies. It is left open; raising the core supply of the lowest band (fewer v2i diode units and a lower table) is the first thing to try.

Superseded: the core PMOS and feedforward ratio were changed and the lowest band now settles within 1° of 90° (doc/failures/ring-odd-mode-damping.md).
