# phases bench: probe runs did not find the regulators' settled vadj

The duty regulators of the phases bench settle slowly, so we tried to start every measured transient with them already at their settled levels. At each frequency one or two short probe transients (10 ns to let the ring start, then 4 whole cycles of every output) measured the output's mean voltage against the regulator's balance and stepped vadj towards the point where the two meet, first by a nominal slope (0.6 V of output mean a volt of vadj) and then by the secant through the last two probes. Each gate was preset from vadj and its first stage's mean, and each avg node at the balance. Three ways of finding the balance were run in `signoff sim signoff/coiquad.toml phases --corner tt --samples 2 -j 2` (schematic):

| balance taken as | commit | vadj step of the last probe at 800 MHz | vadj move in the measured window | CPU s a sample |
|---|---|---|---|---|
| avg at the operating point | before 1bc04c5 | 5.5 to 11.4 mV | 547 to 590 mV/us | 263, 265 |
| the same, less the rise of vadj over a gain of 13 | 1bc04c5 | 1.9 to 6.0 mV | 227 to 275 mV/us | 257, 237 |
| avg mean plus vadj's rate over 0.028/ns | f5de37d | 4.4 to 16.0 mV | 319 to 511 mV/us | 265, 271 |

None converged. The second probe's step was as large as the first one's or larger, and in every measured window vadj still moved faster than in the bench that simply waited (108 to 194 mV/us in the same two samples). Ten nanoseconds after a reset the ring, the gates and the avg nodes are still on their way, and the output's mean over the next four cycles did not tell where vadj would settle.

The probes also made the bench dearer. A sample's transients cost 203 to 231 CPU s against 172 and 187 for the three of the old schedule, although their total length fell from 286 to about 185 ns. In the old schedule of sample 1 the 600 and 400 MHz transients cost about 26 ms a time step and the 800 MHz one, most of it near settled, about 17 ms, so the first nanoseconds after every reset are the dear part. The bench went back to one transient a frequency.

What the runs did show is how far the old schedule was from settled. On a run of 600 ns at 800 MHz outside signoff, started like the bench from sample 1's header and netlist (its draw came out different from signoff's sample 1, with vadj 12 mV lower at the operating point), every vadj came within 2 mV of its final level after about 240 ns and within 0.5 mV only after about 450 ns, and each avg settled 12.6 to 13.6 mV below its level at the operating point. So a start from the operating point needs 250 to 450 ns at 800 MHz, and the bench's 150 ns leave vadj moving at 100 to 200 mV/us.
