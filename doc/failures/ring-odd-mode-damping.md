# ring: weak damping of the quadrature offset

After a latched start the gap between neighbouring phases settled slowly, and in the lowest band not at all. With the lvt core PMOS and a feedforward ratio of 0.7, band code 14 at vref_lo (tt, buffers as loads) still alternated near 69 and 111 degrees after 60 ns. The pair p0 and p180 swung from 0.01 to 0.77 V and the pair p90 and p270 from 0.05 to 0.83 V, so the two pairs ran at different common levels. That is the latched state 0101 surviving as a small common-mode offset between the pairs, and its loop through two main inverters has a gain near one when the core supply sits near the sum of the thresholds (0.8 V there).

The feedforward ratio changed the picture but did not cure it at that core supply. At code 14 and tt the offset after 60 ns was 55 degrees at a ratio of 0.5, 29 at 0.6, 7 at 0.8 and 1.2 at 1.0, and a ratio of 1.0 cost a quarter of the top frequency. Without the buffers the same ring at 0.7 settled with a time constant of about 9 ns, and with a linear 17 fF load in place of each buffer it settled too. The buffers' AC-coupled inputs re-bias with a time constant near 20 ns, so after a latched start their loads differ from phase to phase for that long and hold the offset up.

The fix raised the core supply of the lowest band instead. With regular-Vt core PMOS (see the note on the top code) the lowest band runs with a core supply of about 1.1 V at tt, and the ring deck (code 30 at vref_lo, buffers as loads) has every gap within 1 degree of 90 from the second cycle on.
