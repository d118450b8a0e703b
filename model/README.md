# Phase-domain model

The model takes one corner's parameter set, measured on the blocks at that corner, and gives the figures of the jitter, settle and phase margin rows. The linear loop is G(s) = Kpd Z(s) Kv(s) / N with the pfd's half-period sampling delay and the divider's delay, where Kpd is the pump's incremental current around its lock offset over 2π, Z is the filter's transimpedance from the pump to vctrl and Kv = 2π Kvco / s with the local Kvco of the band's tuning curve. The gain trim is the logic's rule and nothing else: two counts of fb_clk at vref_lo and vref_hi and one pump constant for every corner, taken with the logic's rounding from `coiquad.control`. The logic writes the code again at every change of nint, in-band moves included, so the pump always holds the code of its band and present nint.

The time domain runs event by event. The pfd is two flops with a reset pulse, so a cycle slip happens as it does in the circuit. The pump delivers the measured charge per cycle for the lag it sees, the filter follows its exact modal solution between events, the oscillator's phase is the integral of the band's tuning curve over vctrl's path, and the divider counts the bit-true modulator's ratios (`coiquad.mash.Mash111`) two fb edges late. Phase errors in lock are resolved far below 0.1 ps.

```
python3 -m model PARAMS.json [--plot PNG] [--attempts]
```

It prints one `name = value` line a figure. `model.figures.evaluate(params)` returns the same as a dict of floats, and `model.figures.plot_phase_noise(params, path)` writes the output phase noise by source at the worst noise point. One corner takes about 6 CPU seconds, and the attempts another 30.

```
python3 -m model.constant TT.json SS.json FF.json
```

gives the pump constant whose least margin over the corners' margin cases is largest, searched in steps of 10 and then 1, with each corner's least margin and crossover span.

## Parameter set

Frequencies are in Hz, spectra one-sided. Every field is checked, and a missing, unknown or garbled one raises `ParameterError` with its name.

| field | meaning |
|---|---|
| `corner`, `temperature_c`, `vdd`, `reference_hz` | the corner, and the reference (50e6) |
| `window.vref_lo_v`, `window.vref_hi_v` | the control window |
| `filter.r1_ohm`, `c1_f`, `c2_f`, `r3_ohm`, `c3_f` | C2 from node in to ground, R1 and C1 in series from in to ground, R3 from in to vctrl, C3 from vctrl to ground |
| `pump.unit_amp`, `pump.code` | DC unit current, and the icp code at which the curve was measured |
| `pump.lags_s`, `pump.charges_c` | net charge per reference cycle into the filter (positive raises vctrl) against the fb lag (fb later than ref positive), lags rising |
| `pump.reset_s` | pfd reset pulse, optional (450 ps) |
| `divider.delay_s` | delay from the VCO edge to fb_clk |
| `bands[]` | lowest first, each `code`, `vctrl_v` and `freq_hz` rising, 5 points or more covering the window |
| `noise_points[]` | `name` ("400" or "800"), `band`, `vctrl_v`, `freq_hz`, and `sources` |

Each noise point has exactly these sources, each a spectrum `{"kind", "freq_hz", "psd"}` from 1 kHz to 100 MHz:

| source | kind | PSD |
|---|---|---|
| `v2i` | vctrl | V²/Hz at the VCO input, v2i with bias and head |
| `filter` | vctrl | V²/Hz at vctrl from the filter's resistors, pump open |
| `pump` | pump_current | A²/Hz of the pump's output current at icp code `code`, reaching the filter for the share `duty` of the period |
| `ring` | vco_phase | rad²/Hz of the free-running ring at the carrier |
| `reference` | reference_phase | rad²/Hz at 50 MHz, an assumption |

The "400" point is N = 8 + 104858/2^20 and the "800" point N = 15 + 943718/2^20, in the band that the band rule picks (checked). The pump's PSD is scaled by icp/code and by the duty, and taken as an input phase 2π i / Icp with Icp the incremental current.

## Figures

| figure | meaning |
|---|---|
| `pm_min_deg`, `pm_min_band`, `pm_min_nint`, `pm_min_vctrl_v` | least margin over the margin cases (below), each with the trim of its band and nint, and where it occurred |
| `fc_min_mhz`, `fc_max_mhz` | crossover span over the same cases |
| `fc_min_band`, `fc_min_ratio`, `fc_min_nint`, `fc_min_vctrl_v` | the case of the lowest crossover; its nint sets the code, and a ratio just under an integer is the last word of the nint below |
| `margin_cases` | number of cases judged |
| `jitter_ps` | worst of the two points, 10 kHz to 25 MHz, reference left out |
| `jitter_400_ps`, `jitter_800_ps` | one point, root sum of squares of the terms below (the modulator with the measured pump in place of the first two) |
| `jitter_N_modulator_ps` | quantisation through the loop, time domain with the pump curve's straight-line fit |
| `jitter_N_folding_ps` | the measured curve's addition to that, √(total² − modulator²) |
| `jitter_N_v2i_ps`, `_filter_ps`, `_pump_ps`, `_ring_ps` | the linear sources through the closed loop |
| `jitter_reference_ps` | the assumed reference, worst point, shown apart |
| `icp_code_400`, `icp_code_800` | the trim at each point |
| `lock_ppm_rms_N`, `lock_ppm_peak_N` | frequency averaged per reference cycle in fractional lock |
| `settle_us` | worst settle of the 10% moves with modulator and dither running: the time from the register write until the per-cycle average last leaves 100 ppm; a move that never settles gives the run's 10 µs |
| `settle_free_us` | the same moves with the divider on the exact average ratio |
| `settle_peak_phase_ns`, `settle_slips` | the moves' largest fb edge error (slips unwrapped) and their cycle slips, modulator running |
| `settle_fc_min_peak_phase_ns`, `settle_fc_min_slips` | the same over the moves at the lowest crossover alone |
| `settle_free_*` | each of the above without the modulator |
| `model_cpu_s` | CPU seconds of the evaluation |

The jitter figures are estimates from simulated sensitivities and device noise. The modulator terms come from 2^15 reference cycles in lock, dither on, with the output phase sampled once a reference cycle and a Welch spectrum of 3 kHz bins.

## Margin cases

For each chosen band the cases are every integer ratio from 8 to 16 inside the band's window, every tuning point inside it with the ratio it would need, and every word that the logic's in-band moves visit (`model.moves`). Those are chains of 10% moves from the lowest word that the band holds to its highest and back, each walked by `control.slew`, plus the last word of every nint, where the gain is lowest before the code is rewritten. A word is held when the logic's counts say so and its frequency lies inside the band's measured span. Every case has the code of its band and nint.

## Settle moves

A move starts from lock at its first word and is made as the logic makes it. The register write is at cycle 150, the words of `control.slew` follow one every `SLEW_CYCLES` reference cycles (the first one interval after the write), and the pump code changes in the same cycle whenever nint changes. Settle time is counted from the write. The moves are 10 to 11 and back, and 8 + 157287/2^20 and 13 + 314573/2^20 up by 10% and back, in every band whose window holds both ends, and 10% up and down from the word of the lowest crossover in its band, where the band holds the target. The settle row is missed with the modulator running, and the note *model: the settle row is missed with the modulator running* records why and the three attempts (`model.attempts`): filter and bandwidth within the margin row, a cancelling pump DAC, and quarter-period division.

Slips are read from the edges as a tri-state pfd sees them: fb edge j is paired with reference edge j, and the pair slips whenever the error leaves one period either side of the pairing that the pfd holds.

## The loop bench's settling run

`model.transient.bench_settle(params, band, icp, vctrl_v)` runs the bench's step: N = 15 + 3/8, dither off, every filter node at the preset vctrl, fb_clk 2 ns behind the first reference edge, and the modulator just released with its reset ratio at 15. Its `lag_s` per reference cycle goes to `model.transient.agreement_pct(model_errors, measured_errors)` against the bench's phase errors, which gives the largest difference as a share of the measured peak.
