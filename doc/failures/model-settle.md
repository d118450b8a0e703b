# model: the settle row is missed with the modulator running

The settle row asks that an in-band 10% step settle to within 100 ppm, averaged per reference cycle, in 5 µs, with the modulator and dither running. The model runs each step from lock at the first word (integer 10 to 11 and back, fractional words near 8.15 and 13.3 up by 10% and back) in every band that holds both ends. Every one of the 16 steps stayed outside the bound to the end of its 10 µs run, so the figure is the run's length. The same steps with the divider on the exact average ratio settle in 3.76 µs at worst (band 22, 13.3 up to 14.63). Three of the downward steps slip one or two cycles on the way, with peak phase errors of 37 to 58 ns.

The cause is the modulator's quantisation, not the step. In fractional lock the frequency averaged over one reference cycle wanders by 1021 ppm rms (2770 ppm peak) at 405 MHz and 585 ppm rms (1650 ppm peak) at 795 MHz, with the measured pump curve. The frequency averaged over a cycle is the VCO's phase change over that cycle, and the modulator, which moves the fb edge over 9.4 ns peak to peak at 405 MHz, moves that phase change by about 20 ps rms in every 20 ns cycle. No settling can bring the average under 100 ppm. A bound of 100 ppm on every cycle needs the rms below about 25 ppm, some 32 dB lower.

These figures are from the model (`python3 -m model PARAMS --attempts`, commit 9a9deec) on the typical parameter set that the model's tests build from the design values (filter 16 kΩ, 50 pF, 2 pF, 16 kΩ, 0.8 pF, pump gain 0.92, pump constant 425, band 33 from 560 to 1100 MHz over the window). They are not yet from block measurements at a corner.

## Attempts

| attempt | settle (µs) | floor at 405 MHz, rms / peak (ppm) | floor at 795 MHz, rms / peak (ppm) |
|---|---|---|---|
| as built | 10 (unsettled) | 1021 / 2774 | 585 / 1652 |
| (a) filter and bandwidth within the margin row | 10 (unsettled) | 1021 / 2774 | 585 / 1652 |
| (b) cancelling pump DAC, exact gain | 10 (unsettled) | 318 / 1385 | 118 / 594 |
| (b) the same, gain 2% high | 10 (unsettled) | 316 / 1385 | 116 / 578 |
| (b) the same, gain 5% high | 10 (unsettled) | 314 / 1385 | 115 / 553 |
| (c) quarter-period division | 10 (unsettled) | 253 / 669 | 143 / 394 |
| (b) with exact gain and (c) together | 8.1 | 32 / 199 | 14 / 90 |

(a) searched the pump constant from 0.35 to 1.2 times its value and C1, C2 and C3 up to 2, 2 and 4 times theirs. Of the 27 candidates that keep a least margin of 50° at this corner, only the built one also settles without its modulator within 5 µs, so the attempt returns the built filter. The lowest floor of any candidate was 81 ppm rms at 405 MHz (crossover up to 0.36 MHz, pump constant 149, C1 100 pF, C2 4 pF, C3 3.2 pF), whose modulator-free steps then needed the whole 10 µs. A loop slow enough for the floor is too slow for the step.

(b) adds to each cycle's pump charge the opposite of the charge that the modulator's accumulated error draws (the incremental pump current times the error in VCO periods), delivered during the pfd's reset pulse. It removes about 10 dB. What is left is the pulse width that the pfd still sees, whose charge is cancelled only after the pulse, and the pump curve's nonlinearity, since with the curve's straight-line fit in place of the measured one the floor at 405 MHz falls to 179 ppm rms. The 2% and 5% gain errors barely matter next to those. No such DAC is built.

(c) counts quarter periods from the quadrature phases, with the modulator working on 4 N. The floor falls by about the expected factor of four, to 253 ppm rms at 405 MHz, still well over the bound. No such divider is built.

Together, (b) and (c) leave 32 ppm rms at 405 MHz and 14 ppm at 795 MHz, far better than their separate factors suggest, because the quarter quantum also shrinks the pulse widths that (b) leaves behind. Some steps then settle, and the worst takes 8.1 µs, still over the row.

Every move is now walked by the logic's slew and the settle time is counted from the register write, so the 4 µs walk of a 10% move (model-slew-peak.md) comes on top of the settling itself, and the modulator-free moves take 5.8 to 7.7 µs at the corners. The attempts above stepped the word at once.

The row stays unmet. Its best figure is that of (a), the only attempt on the circuit as built: 10 µs, unsettled, with 3.76 µs for the same steps without the modulator. The next step is the specification's later work on cancelling the modulator's quantisation noise, with a DAC whose charge arrives with the pfd's pulse and quarter-period division beside it.
