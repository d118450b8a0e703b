# vco and model benches over their CPU share

On a quiet machine the vco bench cost 486 and 492 CPU s at tt and ff, and the model bench 378 and 421 (`signoff sim` of d50625c, schematic). In the vco bench the six start decks took about two thirds of it (rest 58 and 127 s, latched 26 to 40 s each at tt), and the band rule with its tuning decks at 27, -40 and 125 C most of the rest. In the model bench the band rule and tuning points took 119 s at tt, the pump's charge curve 55 s and the ring's phase noise 189 s. The CI budget asks for about two thirds of the vco bench and 60% of the model bench.

## Causes

A tuning deck kicked the ring about the middle of its running swing, which it found with an operating point, a reset, a run of 100 steps and a second reset. Each reset loads the kit's models again. The band search also measured a predicted code and its upper neighbour together, so a prediction that landed above the limit cost a deck that told nothing.

## Attempts

1. The middle taken from decks already run on the same ring (a neighbouring code at the same vctrl, the same code on both sides of vctrl, a code whose difference is known at another vctrl, or the same point at the other temperature, shifted by what both temperatures share). Such a deck runs once, measures its own middle over the timed window, and runs again about that middle when the two differ by more than 20 mV. At tt, code 29, vref_lo, a middle 30 mV high read 0.06% fast and 100 mV high 0.18%, while the counted window itself reads about 0.15% above the frequency that the ring settles to 50 ns later. The 13 tuning points of the model bench at tt moved by -0.04% to 0, and the band part went from 119 to 101 s. Kept.
2. The band search measures one code at a time and narrows its bracket, with halving after four predicted probes. At tt the vco bench's search took 7 decks against 8. On tables of other shapes it never took more decks than before. Kept.
3. The start from rest run to 10 ns before its window with four times the step, then at the window's step from every node's voltage (`.ic` on each node, without `uic`). At tt the highest band read 0.065 degrees and 942.42 MHz against 0.070 and 942.54 from the single deck, at 73 CPU s against 127. At ff the lowest band's coarse part took 55205 Newton iterations for 4502 accepted points, against 39735 for 8354 in the whole fine deck, so it cost more than it saved, and twice the step instead of four times took 57319. Rejected, and the start decks are as before.
4. A longer maximum step in the pump's charge curve, 50 ps against 20: 33 s of analysis against about 55, but charges moved by up to 0.38 fC at tt and 0.62 fC at ff, as much as the scatter that trtol 1 was set to remove, as in attempt 5 of "Loop and model benches over their CPU budget". Rejected.

## Result

The start decks are unchanged, so the vco bench keeps most of its cost, and the ring's phase noise holds most of the model bench's.
