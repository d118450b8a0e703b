# Logic: slewed in-band moves peak above 10 ns of phase error

The logic walks an in-band move to its target by `control.slew`, one word every SLEW_CYCLES (8) reference cycles, each at most the word shifted right by SLEW_SHIFT (6), so a 10% step takes about seven words over 1.1 µs. The plan asks that the peak phase error of such a move stay under 10 ns, half the pfd's range, with the modulator running.

In the logic bench at tt, nine of the ten 10% steps from the edge between bands 29 and 34 peak at 10.3 to 13.7 ns (the tenth is a hop), and at ss the 10% steps up band 33 towards its top peak at 12.4 to 13.5 ns. Lock holds through every one of them, and no cycle slips. The model's own transient (`model.transient.simulate` with the same slewed words, dither on, started in lock with the trim of the first word) gives 11.6 ns for 699 to 636 MHz in band 34 and 13.5 ns for 478 to 434 MHz in band 29, so the plant and the model agree and the miss lies in the slew rate, not in the RTL.

The ramp is too steep for the loop's crossover at tt (0.68 to 1.0 MHz). The same model runs with slower slews gave:

| SLEW_SHIFT, SLEW_CYCLES | 478 to 434 MHz, band 29 | 699 to 636 MHz, band 34 | 434 to 478 MHz, band 29 | 501 to 456 MHz, band 34 |
|---|---|---|---|---|
| 6, 8 (as built) | 13.5 ns | 11.6 ns | 14.6 ns | 13.8 ns |
| 6, 16 | 10.0 ns | 8.1 ns | 11.3 ns | 9.7 ns |
| 7, 8 | 9.3 ns | 8.3 ns | 11.5 ns | 9.6 ns |
| 7, 16 | 7.2 ns | 5.7 ns | 7.6 ns | 6.7 ns |

Only the slowest of these clears 10 ns with room, and it stretches a 10% move to about 3.9 µs, which the settle row (5 µs from the write) must then absorb.

The fix is a slew of the same rate in finer steps: a 256th of the word every 8 reference cycles (SLEW_SHIFT 8), about 4 µs for 10%, chosen with the pump constant 352 in the model (`doc/failures/model-slew-peak.md`). With it the logic bench (`python3 benches/logic.py` on the merge of both changes) reads failures = 0, with the largest peak of its in-band steps at 8.73 ns. The walk's length is kept as `plan_slew_time` in the pending list.
