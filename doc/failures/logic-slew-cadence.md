# pll_ctrl: slewed words one cycle too far apart

In the first development run of pll_ctrl (an Icarus testbench with a ring model counted during calibration and an ideal loop afterwards) the words of an in-band move from 12.25 to 13 came 180 ns apart, nine reference cycles instead of SLEW_CYCLES (8). The move's timer restarted at 0 on each new word and the next word waited until it read SLEW_CYCLES, which takes one cycle more than SLEW_CYCLES. The word is now due when the timer reads SLEW_CYCLES - 1. In the same testbench the words then came 160 ns apart and matched `control.slew` from 12.25 to 13.
