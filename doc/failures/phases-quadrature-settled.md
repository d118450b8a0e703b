# phases: quadrature at 800 MHz missed 4 degrees once the regulators had settled

A run of the oscillator subcircuit at tt with the kit's mismatch on (seed 1, band code 33, vctrl held at
0.9972 V, 800.06 MHz, steps of at most 5 and 10 ps) settled to a quadrature error of 4.04 to 4.06 degrees,
with every output's duty within 0.42% of 50%. The phases bench had read 3.97 degrees for its worst sample,
and the README called the row met.

## Why the bench passed

1. It read 800 MHz 150 ns after the operating point, while the duty regulators still moved at 100 to
   200 mV/us against its own bound of 10 mV/us.
2. Its fixed step, 1/32 of the 800 MHz period, is too coarse to time the output edges, which rise in about
   80 ps. We ran the bench's own deck of sample 1 for 520 ns at band 33 and vctrl 0.9972 V, where the ring
   sat at 32.00 steps a period. The settled gaps read 5.23 degrees at that step, 3.79 to 3.95 at 1/64 of the
   period, and 3.90 at 1/128, where windows 40 ns apart agreed within 0.02 degree. At 812 MHz, where the
   sampling phase walks through the cycle, the coarse step's error averaged out to a few hundredths, which is
   how the bench's old readings stayed close.
3. It wired its own copy of the oscillator, so a sample drew its devices in another order than the
   product's netlist.

## The bench now

- The deck is the oscillator's own netlist at the top level, followed by the bias block. Phase 0's divider
  and retime are cut to the copy of their clock inputs that the other phases carry, since the full divider
  cost about a third more time a step.
- 800 MHz runs in blocks, 280 cycles from the preset start and then up to four blocks of 80 cycles, each
  continued from every node of the block before, until every vadj moves by less than 10 mV/us between the
  halves of the last window. The blocks are judged by vadj alone. At their step the edges beat with the
  time grid, and a ring at 32.0 steps a period moved its duty by 0.26% between the halves with every vadj
  steady.
- The figures at 800 MHz come from a run at 1/128 of the period, started from every node of the settled
  state, over 8 cycles after 2. Its gaps and duties must hold still between the halves of that window. The
  bench fails when 800 MHz does not settle or the fine window moves.
- The regulators keep the levels that the coarse step settled them at, 2 to 3 mV of vadj from those of a
  run at 1/128 throughout. In the case above that read 3.85 degrees against 3.90.
- Two rows of our own, `quadrature_settled` and `duty_settled`, read these figures, and the specification's
  `quadrature` row reads the same window.

600 and 400 MHz are still read as before, unsettled and on the coarse step (`phases_regulator_settling`,
`phases_step_error`).

With this bench on the circuits of d6d1e16 (`signoff sim signoff/coiquad.toml phases --corner tt --samples
10`, schematic) the ten samples read 1.21, 4.98, 1.90, 2.50, 3.97, 0.40, 1.00, 3.21, 2.15 and 1.25 degrees at
800 MHz, so sample 2 misses the row by almost a degree. The settled duty error at 800 MHz was 0.61% at most.

## Where the error comes from

On a diagnostic copy of sample 2 the kit's mismatch was taken off one group of devices at a time (a
`mult` of 1e12 on their instances, which leaves the other devices' draws as they were). Its worst gap,
95.49 degrees, moved by 2.19 degrees without the ring core's mismatch, 1.65 without the buffers' first
stages, 1.09 without the regulators and 0.54 without the rest of the buffer chains. So the error is spread
over the ring and each buffer stage, and no single stage can bring it under 4 degrees. On the bench's old
deck the second inverter of the chain (w=1, where the kit's figure for an nfet is 20 mV rms) gave 0.67 of a
gap's 3.9 degrees.

## Attempts

Each is the phases bench's ten samples at tt on a copy of the project (`signoff sim`, schematic).

1. Ring core, head units and switches at twice the width, the buffers' coupling capacitor, first stage and
   the next two inverters at twice the width, and the regulators' half-supply legs and mirror at four times
   the area. The regulators settled slowly and overshot: sample 2 still moved by 11.5 mV/us after 652
   cycles. The doubled gate load behind the same self-bias resistors had doubled the gate's time constant,
   and the larger mirror added a pole. The same with the mirror as it was and half the integrating
   capacitor left vadj wandering by 2 to 3 mV, and samples 2 and 3 did not settle. Dropped.
2. As 1, with the mirror as it was, the integrating capacitor as it was, and the self-bias and vadj
   resistors halved, which keeps the gate's time constant. The ten samples read 1.09, 3.36, 1.48, 1.76, 2.56,
   0.43, 0.73, 1.94, 1.28 and 0.61 degrees. But the hop bench's upward hop then ran 19.1% over its target
   against 7.8% before, because the minimum bit inverters switched the wider head switches slowly and the
   units turning on overlapped those turning off. Left out.
3. As 2, with the bit inverters at twice the minimum width. The hop reads 7.95%. The bit lines are static in
   the phases bench, so its figures are those of attempt 2. Kept.

The regulator now sources twice the current into the halved vadj resistor, which leaves every output about
0.7% below 50% duty before mismatch; the settled duty error at 800 MHz is 1.29% at most over the ten samples,
and 1.78% over all three frequencies.

Attempt 3 at its corners (`signoff sim` of the vco and model benches on a copy, schematic), with the CI run
of e198ccd in parentheses:

| figure | tt | ss | ff |
|---|---|---|---|
| range (MHz) | 376.5 to 1004.3 (379.8 to 953.7) | 377.3 to 924.9 (377.9 to 866.8) | 378.2 to 997.0 (372.4 to 932.2) |
| least band overlap (%) | 99.9 (88.8) | 91.1 (79.7) | 99.7 (87.8) |
| loaded top over bare | | 0.766 (0.722) | |
| jitter, estimate from device noise (ps rms) | 25.2 (27.8) | 26.4 (28.5) | 30.6 (34.8) |
| ring term (ps rms) | 12.0 (16.6) | 12.2 (17.2) | 19.2 (25.6) |
| pump and filter term (ps rms) | 9.5 (8.8) | 11.9 (10.9) | 7.3 (6.6) |
| phase margin (deg) | 56.9 (57.0) | 55.3 (55.7) | 55.6 (55.8) |

The ring takes twice the current for the same frequency, and the bands keep their codes.

In the fresh-clone CI run of 42f74fb (schematic), with the bench's start near the running state and its
800 MHz settling run stepped at 1/32.5 of each sample's own period (`doc/failures/phases-bench-cost.md`),
every sample settled within 253 cycles. The settled quadrature error read 1.20, 3.43, 1.25, 1.75, 2.41, 0.51,
0.78, 2.07, 1.33 and 0.87 degrees in samples 1 to 10, worst 3.43 against the limit of 4, and the settled
duty error 1.15% at most. The vco, model, loop, integer and hop benches gave the figures of attempt 3
above, and the integer bench now solves its operating point at ss without holding the regulators'
averages (`doc/failures/integer-ss-operating-point.md`).
