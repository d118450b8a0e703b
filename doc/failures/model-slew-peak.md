# model: a 10% move walked in 1 µs peaks above 10 ns of phase error

The logic walks every in-band move to its target (`control.slew`), and the plan asks that the peak phase error of a 10% move stay under 10 ns, half the pfd's range, at every corner's lowest crossover with the modulator running. With the first slew (a 64th of the word every 8 reference cycles, 1.1 µs for 10%) the model's moves at the lowest crossover peaked at 14.3, 15.3 and 13.4 ns (tt, ss, ff) with the pump constant 425, and at 16.5, 19.2 and 15.5 ns with 352. These runs used the parameter sets of the model bench at the three corners (schematic, circuits of 97684b8). No move slipped.

The cause is the walk's rate. A type-2 loop follows a ramp of frequency with a steady phase error of the ramp's rate over the loop's gain, and at the lowest crossover (0.60 to 0.63 MHz with the constant 352) a 10% ramp over 1.1 µs gives 13 to 17 ns by itself. The modulator adds up to 5 ns near 400 MHz. Steps finer than the rate barely matter: a 128th every 8 cycles and a 64th every 16 cycles, both about 2.1 µs for 10%, gave peaks within 1 ns of each other.

| slew (shift, cycles) | 10% move (µs) | peak at the lowest crossover, modulator running, tt / ss / ff (ns) | modulator-free settle from the write, tt / ss / ff (µs) |
|---|---|---|---|
| 6, 8 | 1.1 | 16.5 / 19.2 / 15.5 | 4.4 / 5.6 / 4.1 |
| 7, 8 | 2.1 | 12.4 / 12.6 / 10.9 | 5.0 / 6.2 / 4.8 |
| 7, 12 | 3.1 | 9.2 / 10.0 / 8.3 | 5.8 / 6.9 / 5.6 |
| 8, 8 | 4.0 | 7.9 / 8.0 / 7.1 | 6.6 / 7.7 / 5.8 |

Every row uses the pump constant 352.

The fix is the slowest walk of the table: a 256th of the word every 8 reference cycles, so a 10% move takes 25 words and 4 µs. It keeps every move of the model under 10 ns with the modulator running (8.3, 9.4 and 7.4 ns at worst at tt, ss and ff), with no slip. The plan's 1 to 2 µs for a move cannot keep the peak under 10 ns at this loop bandwidth, and the settle time counted from the register write now includes the 4 µs walk, so the modulator-free settle exceeds 5 µs as well.
