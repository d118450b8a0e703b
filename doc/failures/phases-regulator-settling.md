# phases bench: the duty regulators had not settled when the figures were taken

The phases bench used to run 800, 600 and 400 MHz in one transient, 40, 60 and 36 cycles of settling before each measured window, with every regulator started 0.19 V above its operating point. To see how far that was from the running state, signoff's own deck of sample 1 at tt (commit 8233f9c, schematic, the same header, cells and start-up file) was run again outside signoff with each frequency in a transient of its own, 400 ns long (500 ns at 400 MHz), at the bench's step of 1/32 of the 800 MHz period. Each started from the sample's operating point with vadj 0.165 V up.

The regulators took about 200 ns to settle at every frequency, and their levels did not move monotonically. vadj first fell by about 5 mV over 40 ns and then rose by up to 35 mV. The settled vadj of the four phases lay 0.161, 0.177, 0.184 and 0.162 V above their own operating points at 800 MHz, 0.168 to 0.199 V at 600 MHz and 0.159 to 0.210 V at 400 MHz. So no single start level serves all four, and a start 15 mV off costs 0.9 degree of gap (about 0.06 degree a millivolt) until the loop has removed it. The gaps followed vadj all the way.

Sample 1 at tt, figures over the last 16 cycles of each frequency:

| run | quad_error_deg (800 MHz) | quad_error_600_deg | quad_error_400_deg | duty_error_pct |
|---|---|---|---|---|
| one transient, 40, 60 and 36 settling cycles (commit 8233f9c) | 3.492 | 3.900 | 4.352 | 0.835 |
| one transient a frequency, 64, 16 and 16 cycles, 16 measured (commit 09ccb14) | 3.545 | 3.236 | 3.685 | 1.309 |
| the same with 12 measured cycles (this bench) | 3.518 | 3.234 | 3.575 | 1.375 |
| each frequency settled, 400 to 500 ns | 3.99 to 4.13 | 3.77 to 3.85 | 4.53 | 0.76 |

The ranges in the last row are two windows 40 cycles apart near the end of the run. At 1/32 of the 600 MHz period instead of the 800 MHz one, the settled gaps at 600 MHz moved by up to 0.8 degree, and the quadrature error over four windows 20 cycles apart spread from 3.98 to 4.51 degrees against 3.74 to 3.85, so the step was kept.

The settled offsets of the four regulators from their mean carried from 800 to 600 MHz within 4 mV and from 600 to 400 MHz within 10 mV. The bench now runs one transient a frequency. The first starts from the operating point with vadj raised by the settled mean at 800 MHz (0.171 V), and each later one starts from the regulators, gates and averages of the one before, taken over its measured window and moved by the difference of the settled means (0.182 V at 600 MHz and 0.183 V at 400 MHz). That gives 64, 16 and 16 cycles of settling. Over the settled run, windows of 12 cycles scattered the quadrature error by 0.06 degree rms from one to the next against 0.05 at 16, so the measured window was cut to 12 cycles. The transient is 217 ns against 331 ns, with 6938 time steps against 10425 in sample 1.

This bench still does not settle. Its 800 MHz figure for sample 1 is about as far from the settled one as before (3.52 against 4.0 to 4.1 degrees), and the settled figure sits at the quadrature row's 4 degrees. Settling every frequency to within 0.1 degree would take about 150 ns from the operating point and 60 to 100 ns after each change, some 400 ns of transient in all, more than the single transient cost. The step error of about a third of a degree (1/32 against 1/48 of the 800 MHz period) was measured on the unsettled bench. On the settled run it is small: the same sample at 800 MHz alone, 250 ns at 1/48 of the period, read 3.97 to 4.15 degrees over its last 80 ns (mean 4.09) against 4.05 to 4.23 (mean 4.12) at 1/32. Settled, sample 1 misses the quadrature row's 4 degrees.

The bench now settles 800 MHz for 120 cycles (150 ns) from the operating point, as long as the settled run needed to reach its last tenth of a degree. In `signoff sim signoff/coiquad.toml phases --corner tt --samples 3` (schematic) sample 1 then reads 4.135 degrees, inside the settled run's 3.99 to 4.13, so the quadrature row is missed on that sample and stands in the pending list. Samples 2 and 3 read 1.00 and 1.90 degrees, and each sample costs about 330 to 360 CPU s with three runs sharing the machine.

The bench now judges settling as well as printing it. Each frequency's measured window is split in halves of six cycles, and a frequency counts as unsettled when any gap moves by more than 0.5 degree between them, any duty by more than 0.15%, or any vadj by more than 10 mV/us. The last bound is the one that matters: at the regulators' time constant of about 170 ns it leaves under 2 mV of vadj to go, about 0.1 degree of gap. With the schedule above, vadj still moves at 50 to 194 mV/us at every frequency in samples 1 to 3 at tt (`signoff sim signoff/coiquad.toml phases --corner tt --samples 3`, schematic), so all three frequencies count as unsettled while its gaps and duties move by only 0.05 to 0.48 degree and 0.04 to 0.31%. The figures themselves are unchanged, since only the check was added.

A faster start from probe runs was tried and failed (doc/failures/phases-probe-start.md). Settling by waiting would need 250 to 450 ns at 800 MHz from the operating point and, from the settled state of the frequency before, the 60 to 100 ns found above at 600 and 400 MHz, about two to three times the present 286 ns of transient.

The count is printed (`unsettled_frequencies`) and does not stop the bench. Stopping it would take the duty row's figure away, and the settled run of sample 1 read a lower duty error (0.76%) than the bench (1.39%), so the row's verdict holds settled as well. The quadrature row stays listed, and the settling stays listed as `phases_regulator_settling`.
