# outbuf: the wider first stage slowed the ring deck's settling after a latched start

After the buffers' first stage was doubled for matching (`outbuf-quadrature-mismatch.md`), the ring deck (`make ring`, tt, band code 30 at vref_lo, latched start with the four buffers as loads) read a settled gap offset of 0.92 degrees at 60 ns and a decay of 44.9 ns, against its bounds of 0.5 degrees and 15 ns, where it had read 0.04 degrees and 3.5 ns before. The ring itself had not changed. After a latched start each coupling capacitor holds the charge of a node at a rail, so every buffer gate starts up to about a volt from its bias and recovers through Rself and Radj. The wider first stage makes the ring node's load depend more on that bias, so the gaps followed the gates' 20 ns recovery.

Runs of the ring deck at tt outside CI on the circuits of commit 8148743, each with one change to spice/outbuf.sp:

| outbuf | frequency (MHz) | gap offset (deg) | decay (ns) |
|---|---|---|---|
| as on 8148743 (Rself 1.2 Mohm, Radj 300 kohm, first stage w=2 and 4) | 406.5 | 0.92 | 44.9 |
| first stage back at w=1 and 2 | 435.9 | 0.23 | 3.3 |
| Rself and Radj at half their length | 413.2 | 0.13 | 20.2 |
| Rself and Radj at a third of their length (400 and 100 kohm) | 416.0 | 0.04 | 3.7 |
| the buffer of commit a1dcc2c | 415.3 | 0.04 | 3.5 |

The resistors are now a third of their length. Their ratio, and so the regulator's reach over the gate, is unchanged, and the time constant falls from about 20 ns to 7 ns, still far below 400 MHz. In the same runs the outbuf deck read an open-loop duty of 48.1% with 36.1 to 62.6% over the vadj range and 15.4 fF of input load, and the dutyreg deck settled to 50.0% in 180 ns (520 ns before). The shorter poly also carries less substrate capacitance on the gate. The phases and vco benches were not run again on this change before the CI run that follows it.
