# Operating point of the loaded oscillator failed at ff and -40 C

At ff, -40 C and 1.89 V every loaded oscillator deck of the vco and loop benches spent over ten minutes in ngspice's transient operating point, after gmin and source stepping had both failed with "singular matrix" warnings (at a buffer's self-biased gate, and with a nodeset of the buffer chain at a bias ladder resistor's inner node). The same decks solve at once at tt and ss. The TSPC divider, its dummies and retime hold dynamic nodes that have no DC path while the clock is still, and at the cold fast corner their leakage is too small to pin them. We added `rshunt=1e12` to the loaded decks, a 1 Tohm shunt from every node to ground that draws under 2 pA, and with it one failing deck converged by true gmin stepping, done in about 70 s. The same deck converged in one run and fell through to ngspice's transient operating point in another, so the decks also cut that fallback from its default 10 us to 150 ns with the `optran` command. A deck that needs it starts from a state the bias and regulators have not settled into, and one such deck read 1164 MHz where the solved operating point gave 1231 MHz, 5% low.
