# integer bench: the operating point at ss did not converge with the doubled ring

In the fresh-clone CI run of d58de62 (schematic), the integer bench at ss stopped at its first pll_core deck: the dc sweep of the temperature from 27 to 125 C, with the presets held, failed gmin and source stepping, fell back to transient operating points, and then ended with "Too many analog/event-driven solution alternations" at the modulator's reset bridge. That took 455 CPU s and gave no figure, so the ref_spur row had no value and the run failed. The loop bench's deck of the same kind converged at ss in the same run.

Cause: the two decks differed in the averages of the four duty regulators, which the integer bench alone held at half the supply through 1 ohm, to save about 10 CPU s at tt. With the ring and the buffers' front end at twice their width, that held point lay far enough from the one that the rest of the presets imply that Newton's method found no path to it at ss.

Fix: the integer bench holds the loop bench's presets alone, and the averages solve with the rest.

Result, `signoff sim signoff/coiquad.toml integer` at ss and tt on d58de62 with that change: the operating point converged at ss in 37 CPU s and the bench gave spur -75.3 dBc and power 4.25 mW; at tt the bench gave power 4.758 mW, as with the held averages, and a spur of -53.9 dBc over its record, against -63.1 with them, since its record still carries the end of its start (`integer_record_settling` in `signoff/pending`).
