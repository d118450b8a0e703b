# outbuf: input load keeps the loaded top below 0.8 of the bare ring

The ring's top code at vref_hi and ss runs 1696.9 MHz bare and 1223.9 MHz with the four buffers as loads
(0.721). The extracted ring will lose part of its own speed while the buffers' share stays, so the loaded top
should be at least 0.8 of the bare one (1357.5 MHz). With the coupling capacitor removed and the 3 fF ring
wire kept, the same point runs 1515.8 MHz (0.893), so the buffer input costs the ring about 19% of its top.

Every figure below is the loaded top at code 63, vref_hi and ss (`vco.frequency` of `benches/vco.py` on the
schematic, buffers with vadj held at half supply); the bare top does not change with the buffer.

| attempt | change | loaded top (MHz) | over bare |
|---|---|---|---|
| before | | 1223.9 | 0.721 |
| 1 | coupling capacitor's bottom plate (3 fF with its feed) on the gate side | 1236.8 | 0.729 |
| 2 | attempt 1, and Rself and Radj drawn as 8 and 4 segments in series | 1289.0 | 0.760 |
| 3 | attempt 2, and a 48 fF coupling capacitor in place of 72 fF | 1296.8 | 0.764 |

Attempt 2 is kept. The kit lumps half of a poly resistor's substrate capacitance at each end, so one 180 um
Rself put about 3 fF straight on the gate. Drawn as segments, the gate sees the near segment and the rest sits
behind 150 kohm steps, as in the drawn meander. Attempt 3 was dropped: it bought 0.6% for a third less
coupled swing at the first stage, whose mismatch sets the gaps.

The phases bench then showed the first stage's own mismatch moving a gap by 3.2 degrees at 800 MHz in
one sample at tt (`outbuf-quadrature-mismatch.md`), so its width was doubled (w=2 and 4). That took the
loaded top back to 1215.8 MHz (0.717). On the circuits of commit 231e080 the vco bench prints top_loaded_over_bare = 0.7165 at ss
and 0.7131 at tt (`signoff sim signoff/coiquad.toml vco --corner C`, schematic). The ratio stays open. The
remaining load is the first stage's gate and Miller capacitance behind the coupling capacitor, and a
lighter input there costs matching. A faster ring core, or a first stage whose gate load does not grow
with its matching, is what is left to try.
