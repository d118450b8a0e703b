# Operating point of the loaded oscillator failed at ff and -40 C

At ff, -40 C and 1.89 V every loaded oscillator deck of the vco and loop benches spent over ten minutes in ngspice's transient operating point, after gmin and source stepping had both failed with "singular matrix" warnings (at a buffer's self-biased gate, and with a nodeset of the buffer chain at a bias ladder resistor's inner node). The same decks needed gmin stepping at tt too, about 15 s of each deck's 45 s.

First attempt: the TSPC divider, its dummies and retime hold dynamic nodes that have no DC path while the clock is still, so we added `rshunt=1e12` to the loaded decks (a 1 Tohm shunt from every node to ground, under 2 pA), and cut the transient operating point from its default 10 us to 150 ns with the `optran` command. One failing deck then converged by gmin stepping, but others still fell through to the transient operating point, and one such deck read 1164 MHz where the solved operating point gave 1231 MHz, 5% low, since the duty regulators had not settled in 150 ns.

Cause: in a DC solution the coupling capacitors are open and the ring sits at its metastable point, so each duty regulator balances its buffer's average at half supply by biasing the whole buffer chain, and the clock loads behind it, at their trip points. That is a chain of high-gain stages inside a high-gain loop, the hardest kind of Newton problem, and it is hardest where the gains are highest, at ff and -40 C.

Fix: the vco bench (and the loop bench through it) now solves that operating point once per corner, at 27 C where it converges, and follows it to the corner's temperature with a `dc temp` sweep in steps of at most 7 C (66 s at ff). Every loaded deck of the corner starts its operating point from those voltages as `.nodeset` lines, and the loop bench renames them for its `pll_core` decks. With them the decks converged without gmin stepping at ff, -40 C in our runs, and the vco bench's tt figures came out equal to the last digit to those of the run without them. The shunt and the short transient operating point stay as a fallback.

Still open: the loop bench's `pll_core` decks (the free run for the feedback phase and the ten transistor cycles) at ff and -40 C. Their operating point failed gmin and source stepping, and the transient operating point that ngspice fell back to dropped the .ic presets: the filter sat at 0.32 V against its 0.77 V preset and the free run gave one feedback edge in 90 ns. Four guesses were tried on that deck alone, one run each: the vco bench's guess renamed into `pll_core` (free run fell to the transient operating point); the `pll_core` operating point followed in temperature with the ratio tied (free run converged by gmin stepping, the ten cycles fell to the transient operating point); the same with vctrl held at its preset through 1 kohm (the continuation itself failed at 27 C); and the two guesses merged (free run fell to the transient operating point). None went in. The bench now stops with a message when a `pll_core` deck falls to the transient operating point, instead of running from a state that is not its preset, so the loop rows and goals at ff stay open.
