# Operating point of the loaded oscillator failed at ff and -40 C

At ff, -40 C and 1.89 V every loaded oscillator deck of the vco and loop benches spent over ten minutes in ngspice's transient operating point, after gmin and source stepping had both failed with "singular matrix" warnings (at a buffer's self-biased gate, and with a nodeset of the buffer chain at a bias ladder resistor's inner node). The same decks needed gmin stepping at tt too, about 15 s of each deck's 45 s.

First attempt: the TSPC divider, its dummies and retime hold dynamic nodes that have no DC path while the clock is still, so we added `rshunt=1e12` to the loaded decks (a 1 Tohm shunt from every node to ground, under 2 pA), and cut the transient operating point from its default 10 us to 150 ns with the `optran` command. One failing deck then converged by gmin stepping, but others still fell through to the transient operating point, and one such deck read 1164 MHz where the solved operating point gave 1231 MHz, 5% low, since the duty regulators had not settled in 150 ns.

Cause: in a DC solution the coupling capacitors are open and the ring sits at its metastable point, so each duty regulator balances its buffer's average at half supply by biasing the whole buffer chain, and the clock loads behind it, at their trip points. That is a chain of high-gain stages inside a high-gain loop, the hardest kind of Newton problem, and it is hardest where the gains are highest, at ff and -40 C.

Fix: the vco bench (and the loop bench through it) now solves that operating point once per corner, at 27 C where it converges, and follows it to the corner's temperature with a `dc temp` sweep in steps of at most 7 C (66 s at ff). Every loaded deck of the corner starts its operating point from those voltages as `.nodeset` lines. With them the decks converged without gmin stepping at ff, -40 C in our runs, and the vco bench's tt figures came out equal to the last digit to those of the run without them. The shunt and the short transient operating point stay as a fallback.

## The pll_core decks

The loop bench's `pll_core` decks (the free run for the feedback phase and the transistor cycles) failed the same way at ff and -40 C, and the transient operating point that ngspice fell back to dropped the .ic presets: the filter sat at 0.32 V against its 0.77 V preset and the free run gave one feedback edge in 90 ns. Four guesses were tried on that deck alone and none converged: the vco bench's guess renamed into `pll_core`, the `pll_core` operating point followed in temperature with the ratio tied, the same with vctrl held at its preset through 1 kohm (the continuation failed at 27 C), and the two guesses merged.

What the working guess needs is the operating point that the deck itself solves, which is the one with the .ic presets held: the filter at the preset vctrl, the ring latched with p0 low and p180 high, and both pfd flops cleared. The bench now builds a state deck from the same netlist as the `pll_core` decks (modulator, reference source and output loads included) in which every preset node is held by a source through 1 ohm, solves it at 27 C and follows it to the corner's temperature in the same 7 C steps. Every node voltage of its last point becomes a `.nodeset` line of the `pll_core` decks, and the presets stay as `.ic`. With the ring latched the DC problem has no metastable point, and the sweep converged at every step at ff (58 CPU s). The ff decks then solved their own operating point in 16 Newton iterations, with no stepping.

At ss (1.71 V, 125 C) the held state's first point, at 27 C, failed dynamic and true gmin stepping and source stepping in turn, and the default transient operating point that followed ran for over ten minutes before we stopped it. The state deck now cuts that fallback to 150 ns with `optran`, as the loaded oscillator decks do. It only starts the temperature sweep, and the `pll_core` decks still have to solve their own operating point from the swept result.

At tt the guess changes nothing but the time: a 40 ns run from it matched the run without it to 1 ps on every feedback edge and to 1 uV on vctrl and nbias, and its operating point took 16 iterations where the plain one failed dynamic gmin stepping and took 2800 iterations (about 24 s) of true gmin stepping.

We also tried `uic` with `.ic` on every node. It runs, but ngspice can't name the models' internal body nodes (`#body`, `#dbody` and `#sbody` of every transistor) in `.ic`, so they start at 0 V. From a state with vctrl free (0.28 V at tt), the start kicked vctrl up by 21 mV and nbias by 4.6 mV at tt, and nbias had not recovered after 40 ns; from the state with the presets held, the kick at ff was under 0.1 mV. We kept the solved operating point, which has no such start.

## The guess alone failed again in band 27

After v2i's drift repair and the vco bench's new kick, the band rule chose code 27 for the lock target at ff, where it had chosen 34. In the clean-clone CI run of commit e894fdb the free run's own operating point at ff, -40 C then failed dynamic and true gmin stepping and source stepping, even from the state deck's voltages as guesses, and the bench stopped, as it must, rather than run from the transient operating point. Putting back the first loop's v2i, its divider, or both did not make that deck converge, so neither block change was the cause.

The state deck's voltages are now `.ic` lines of the `pll_core` decks instead of `.nodeset` lines. Without `uic` ngspice still solves an operating point with those nodes held, so fb_clk (the one node held low in the state deck) and the models' internal nodes are solved, and there is no kick of the kind that `uic` gave. The same ff deck then converged at once and its free run found feedback edges at 10.5, 15.9 and 36.0 ns.
