# vco and model benches over their CPU share

On a quiet machine the vco bench cost 486 and 492 CPU s at tt and ff, and the model bench 378 and 421 (`signoff sim` of d50625c, schematic). In the vco bench the six start decks took about two thirds of it (rest 58 and 127 s, latched 26 to 40 s each at tt), and the band rule with its tuning decks at 27, -40 and 125 C most of the rest. In the model bench the band rule and tuning points took 119 s at tt, the pump's charge curve 55 s and the ring's phase noise 189 s. The CI budget asks for about two thirds of the vco bench and 60% of the model bench.

## Causes

A tuning deck kicked the ring about the middle of its running swing, which it found with an operating point, a reset, a run of 100 steps and a second reset. Each reset loads the kit's models again. The band search also measured a predicted code and its upper neighbour together, so a prediction that landed above the limit cost a deck that told nothing.

## Attempts

1. The middle taken from decks already run on the same ring (a neighbouring code at the same vctrl, the same code on both sides of vctrl, a code whose difference is known at another vctrl, or the same point at the other temperature, shifted by what both temperatures share). Such a deck runs once, measures its own middle over the timed window, and runs again about that middle when the two differ by more than 20 mV. At tt, code 29, vref_lo, a middle 30 mV high read 0.06% fast and 100 mV high 0.18%, while the counted window itself reads about 0.15% above the frequency that the ring settles to 50 ns later. The 13 tuning points of the model bench at tt moved by -0.04% to 0, and the band part went from 119 to 101 s. Kept.
2. The band search measures one code at a time and narrows its bracket, with halving after four predicted probes. At tt the vco bench's search took 7 decks against 8. On tables of other shapes it never took more decks than before. Kept.
3. The start from rest run to 10 ns before its window with four times the step, then at the window's step from every node's voltage (`.ic` on each node, without `uic`). At tt the highest band read 0.065 degrees and 942.42 MHz against 0.070 and 942.54 from the single deck, at 73 CPU s against 127. At ff the lowest band's coarse part took 55205 Newton iterations for 4502 accepted points, against 39735 for 8354 in the whole fine deck, so it cost more than it saved, and twice the step instead of four times took 57319. Rejected, and the start decks are as before.
4. A longer maximum step in the pump's charge curve, 50 ps against 20: 33 s of analysis against about 55, but charges moved by up to 0.38 fC at tt and 0.62 fC at ff, as much as the scatter that trtol 1 was set to remove, as in attempt 5 of "Loop and model benches over their CPU budget". Rejected.
5. Every start deck run in blocks of two periods of its band, pausing at each block's end, and judged once nbias was within 10% of its operating point and the ring's core supply had moved less than 5 mV from the block before in two blocks in a row. The deck stops 16 periods after that. A ring that stands is still judged (and fails), and one whose core supply still moves never opens its window and fails. From a latched state the window opened after 8 periods in the lowest band and 8 to 9 ns in the highest, and the gaps read 0.13 to 0.43 degrees against 0.03 to 0.10 from 55 ns, since the window now opens earlier. From rest the rule opened too early: at tt in the lowest band at 105 ns, where v2i's reference still dips and the ring slows from 349 to 315 MHz, so the gaps read 1.86 degrees, and the highest band at 99 ns read 0.77 degrees at 698 MHz against 953 MHz settled. The core supply settles well before the ring there. Kept for the latched starts, and the start from rest now opens at the first settled block from 257 ns on.

## Result

The start decks were run alone, before and after attempt 5, at each corner in the bands that the vco bench chose (codes 29 and 34 at tt, 33 and 38 at ss, 22 and 26 at ff), on a machine shared with other work, so the counts from each deck's log are the firmer comparison.

| corner | accepted timepoints, six decks | Newton iterations | CPU s | latched decks alone (timepoints) |
|---|---|---|---|---|
| tt | 38647 to 31281 | 159089 to 126580 | 385 to 281 | 14155 to 6685 |
| ss | 35641 to 29134 | 135383 to 108326 | 343 to 302 | 13152 to 6455 |
| ff | 39487 to 32033 | 176135 to 141718 | 433 to 345 | 14489 to 6950 |

The latched decks cost half of what they did, and the six decks about a fifth less. The two starts from rest hold about three quarters of what is left, and they are unchanged, since nothing in the run yet tells when the ring itself has come up. Every start still passes, with its worst gap 0.43 degrees (ss, code 38, from latch0101) against 0.10 before.
