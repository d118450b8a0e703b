# phases bench: head current a quarter low in one sample at -40 C

In `make phases-temperature PHASES_JOBS=1`, started on commit 207265c (tt, -40 C, sample 3, schematic), the ring ran at about
599 MHz where the plan asked for 800 MHz, about 389 MHz in the 600 MHz part and under 200 MHz in the
400 MHz part, and the bench stopped on too few cycles in its measured window. The other five samples at
-40 and 125 C ran within 2% of their plan.

The run's first operating point matched the nominal one (pbias 0.784 V). The transient's own operating
point, solved with the ring, gate, vadj and average presets, did not: it left v2i's filtered fixed
reference (fixed_gate) at 0.92 V against 1.13 V and its settle node at 1.06 V against 1.80 V, and pbias at
0.848 V, and the head current stayed about a quarter low for the whole run.

Starting those two nodes at the first operating point's values, as the bench does the buffers, did not cure
it: a rerun of the same sample that way (commit c55d911, run directly with signoff's header and netlist of
that sample) ran at about 461 MHz in the 800 MHz part and 243 MHz in the 600 MHz part. It also moved
sample 1 at 27 C from 3.34 to 3.17 degrees at 800 MHz, so that start was taken out again and the bench is
as it was for the runs in `doc/runs`. The cause is not found. Whether v2i itself can settle in such a state
from a supply ramp at -40 C was not run.
