# Tuning decks of the model, loop and integer benches spent a third of their time parsing

In the clean-clone CI run of 5a0c55b the band rule and its tuning points cost the model bench 176 to 181 CPU s a corner, the loop bench 135 to 151 and the integer bench 108 to 110, and the pump's charge curve 84 to 109 s in each of the model and loop benches. Together these parts were about a fifth of the CI's 275 CPU-minutes, against the 200 that the CI budget asks.

## Causes

Each tuning point was a deck of its own, and ngspice parsed the oscillator with the kit's models for every one of them. On the loaded oscillator (bias, v2i, ring and four buffers, about 450 transistors) the subcircuit and parameter expansion and the parsing took 3.8 s of a 13.6 s deck at tt on a machine at a load of 4, against 9.8 s of transient. A deck with no middle to kick the ring about parsed the circuit three times, since its kick run sets the middle with `alterparam` and `reset`. The model bench at tt ran 13 decks, 3 of them with a kick run, so it parsed the oscillator 19 times.

## Attempts

1. All tuning points of a bench in one ngspice session (`SessionOscillator` in `coiquad/vco_sweep.py`), in pipe mode, which parses the circuit once. Between points the band bits and vctrl are changed with `alter`. Since `.ic` can't be altered without a `reset`, each ring node is held instead by a behavioural source of 1 kS to its own kick source, which conducts only while the node `hold` is at 1 V and time is 0, that is during the transient's operating point, as `.ic` does. The kick run, the steps, windows and reruns are those of the batch decks. At tt the 13 points of the model bench read -18 to -183 ppm from the batch decks of the same commit, within the 0.06% that a middle 30 mV off moves a deck. The band part of the model bench went from 209 to 129 CPU s in runs side by side. At ff the model bench's band rule and 14 tuning points took 202.7 CPU s in batch decks and 121.8 s in one session, run one after the other, with the same bands (23 and 27) and points within -96 to +74 ppm. Kept, for the model, loop and integer benches. The vco bench keeps its batch decks.
2. Device bypass (`option bypass=1`) in the pump's charge curve at tt: 58 against 70 CPU s, but the charges moved by up to 0.46 fC, as much as the scatter that trtol 1 removed there. Rejected, as for the transistor run in "Loop and model benches over their CPU budget".
3. Device bypass in the tuning session at tt: 57 against 76 CPU s for six points, but every point read about 0.1% fast (379.87 against 380.27 MHz at code 29, vref_lo), more than a middle 30 mV off and enough to move a band's end across the rule's bounds. Rejected.
4. Only the four phases and the ring's core supply saved in the session, in place of every node. At tt the same six points read the same frequencies to the last digit, at 108.8 against 130.0 CPU s run one after the other. Kept.
5. Fewer lags in the pump's charge curve, without the points at -3 and +3 ns where the curve is straight: the model's figures at tt from the same measured points moved by at most 0.03 ps, except the folding term at 405 MHz, 2.435 against 2.407 ps, because the least-squares line of the straight pump depends on which points it is fitted to. That would save 2 of 16 cycles of the deck. Not taken, since it changes what the modulator and folding terms are fitted on.

The band search still needs its first probe at code 63. A first probe elsewhere saves a deck only when it lands on the first band's code or the one above, and nothing in a bench predicts that before its first deck.
