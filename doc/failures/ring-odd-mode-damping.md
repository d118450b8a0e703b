# ring: weak damping of the quadrature offset

After a latched start the gap between neighbouring phases settled slowly, and in the lowest band not at all. With the lvt core PMOS and a feedforward ratio of 0.7, band code 14 at vref_lo (tt, buffers as loads) still alternated near 69 and 111 degrees after 60 ns. The pair p0 and p180 swung from 0.01 to 0.77 V and the pair p90 and p270 from 0.05 to 0.83 V, so the two pairs ran at different common levels. That is the latched state 0101 surviving as a small common-mode offset between the pairs, and its loop through two main inverters has a gain near one when the core supply sits near the sum of the thresholds (0.8 V there).

The feedforward ratio changed the picture but did not cure it at that core supply. At code 14 and tt the offset after 60 ns was 55 degrees at a ratio of 0.5, 29 at 0.6, 7 at 0.8 and 1.2 at 1.0, and a ratio of 1.0 cost a quarter of the top frequency. Without the buffers the same ring at 0.7 settled with a time constant of about 9 ns, and with a linear 17 fF load in place of each buffer it settled too. The buffers' AC-coupled inputs re-bias with a time constant near 20 ns, so after a latched start their loads differ from phase to phase for that long and hold the offset up.

The fix raised the core supply of the lowest band instead, with regular-Vt core PMOS (see the note on the top code) and a ratio of 0.8. The ring deck starts from 0101 with the four buffers as loads and prints the time until every gap stays within 1 degree of 90.

| band | corner | MHz | core supply (V) | settled within 1 degree after (ns) |
|---|---|---|---|---|
| code 30, vref_lo | tt | 405 | 1.12 | 3.5 |
| code 30, vref_lo | ss | 467 | 1.07 | 3.4 |
| code 30, vref_lo | ff | 424 | 1.17 | 7.8 |
| code 63, vref_hi | tt | 1662 | 1.39 | 1.7 |
| code 63, vref_hi | ss | 1508 | 1.35 | 2.0 |
| code 63, vref_hi | ff | 1902 | 1.43 | 1.4 |

With the regular-Vt PMOS a ratio of 0.7 would have added 9% at the top (2152 MHz bare at ss, code 63, vref_hi), but at ff in the lowest band it took 16.1 ns to settle within 1 degree against 7.8 ns at 0.8, so 0.8 was kept.

A residual offset of a few tenths of a degree still follows the buffers' own 20 ns re-biasing after such a start (0.25 degrees at 43 ns at ss in the lowest band).
