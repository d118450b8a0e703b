# phases bench: v2i's filtered reference started low at -40 C

In `make phases-temperature` on commit 247ca46 (tt, -40 C, sample 3, schematic) the ring ran at about
599 MHz where the plan asked for 800 MHz, about 389 MHz in the 600 MHz part and under 200 MHz in the
400 MHz part, and the bench stopped on too few cycles in its measured window. The other five samples at
-40 and 125 C ran within 2% of their plan.

The run's first operating point matched the nominal one (pbias 0.784 V). The transient's own operating
point, solved with the ring, gate, vadj and average presets, did not: it left v2i's filtered fixed
reference (fixed_gate) at 0.92 V against 1.13 V and its settle node at 1.06 V against 1.80 V, and pbias at
0.848 V. Both nodes move over microseconds, so the head current stayed about a quarter low for the whole
run.

The bench now starts those two nodes at the first operating point's values, as it does the buffers. A rerun
of the same sample with that start is in `doc/runs/phases_temperature.txt`. Whether v2i itself can settle
in such a state from a supply ramp at -40 C was not run.
