# v2i: reference chain noise in the head current

The ring's frequency follows its head current, so every noise current in v2i moves the ring as vctrl would. The noise deck of `coiquad/v2i_noise.py` runs `.noise` on the bias block, v2i and a copy of the ring's own head units and switches at the band code, with the core supply held at 1.1 V, and reads the head current's noise referred to vctrl. On the converter of commit f4332dc (schematic, tt, band code 33, vctrl 0.84 V) it gave a head current of 243 µA with 312 µA/V of gain and 702, 291, 162 and 124 nV/√Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz, as the design review found (Review of the repairs, G1). Through a type-II loop crossing over at 0.85 MHz, with the built filter's zero and poles, that alone is about 42 ps rms from 10 kHz to 25 MHz. This is an estimate from the simulated spectrum with a linear loop, not the phase-domain model, and the review's own figure for it is 46 ps. The budget for v2i and bias is 12 ps.

## Cause

The device contributions of that run were:

| devices | share at 10 kHz | share at 1 MHz |
|---|---|---|
| unit diodes (w=2, l=2, 5 µA each) | 66% | 51% |
| fixed units | 20% | 15% |
| reference mirror and copies | 10% | 26% |
| diode units | 2.6% | 5.8% |
| ring's head units | 0.7% | 1.5% |

The two unit diodes carried 10 µA at a high gm per current, and the six fixed units copied them three times over. The eight diode units then copied the whole converter 33/8 times into the head. Flicker noise of the short units made 98% of their share at 10 kHz and half of it at 1 MHz.

## Fix

The fixed part no longer copies the unit diodes. It has a reference of its own, 16 copies of the unit into 17 long units (w=2, l=16, gm per current about 3.1 /V), and the 28 fixed units of the same size copy it through a low-pass filter. The filter is twelve `res_high_po` segments of 540 µm (about 6 MΩ) into four 30 µm MIM capacitors, which with the fixed gates make about 12 pF, so its corner is near 2 kHz. `res_high_po` is used because the body of `res_xhigh_po` is a behavioural resistor that is noiseless in ngspice, which would hide the filter's own noise. The limit keeps the short unit diodes, because the limit units' on-resistance is part of the linear part's slope.

The converter is four times its old current with 32 diode units in place of 8, so a head unit still carries the same current while the diode's share of the head's noise falls by four. The linear part is four control devices and four degeneration pairs in parallel, and the limit 52 units. pbias carries vctrl inside the loop's bandwidth, so the diode and the head units are left unfiltered.

Those changes alone moved the fixed part's slope with temperature (attempt 1 below). The old short fixed units gained a few percent from their higher drain voltage, and that gain rose when hot. Each fixed unit now has a `res_high_po_0p69` resistor of about 1.3 kΩ in its source, whose 5 to 7 mV take 3.6% off when cold and 1.8% when hot. The current of 33 head units at vctrl = 0.3 V then falls by a factor of 1.400, 1.408 and 1.378 from -40 to 125 °C at ss, tt and ff, against 1.399, 1.406 and 1.377 before, and sits 0.3 to 0.6% under its old value at 27 °C.

### Start-up

The filter holds its gate for tens of microseconds, so it must start charged. A PMOS bypass shorts the filter until a settle node, reset by the start node and charged by about 0.2 µA from the unit's mirror into 1 pF, passes about 0.7 V. That is about 3.5 µs after the unit is up. The reference's 80 µA alone took about 400 ns to charge the fixed gates at ss, which made the vco bench's start from rest fail (attempt 1). While start is high, two lvt followers now lift the reference and the filtered gate to about a threshold under vdd. Start drives them through two small inverters, since its own pull-up is kept under 0.5 µA. From a 1 ns supply step at ss, vctrl at vref_lo, the fixed gate is within 25 mV (2%) of its running voltage at 300 ns, which leaves the fixed part about 7% low at the end of the vco bench's start from rest. The v2i deck's start from a 1 µs supply ramp reads 0.02% off its operating point at every corner.

## Noise after the fix

Noise deck at the band chosen for 768.75 MHz and the vctrl for that frequency on its tuning curve (from the vco bench of commit ec4d0aa), core held at 1.1 V, each corner at its own temperature, before (commit f4332dc) and after (commit 8c641cc), schematic:

| corner, band, vctrl | 10 kHz, nV/√Hz | 100 kHz | 1 MHz | 10 MHz | estimated term, ps |
|---|---|---|---|---|---|
| tt, 33, 0.959 V | 734 → 160 | 304 → 60 | 170 → 39 | 128 → 32 | 44.5 → 10.0 |
| ss, 37, 0.977 V | 762 → 195 | 337 → 83 | 217 → 58 | 164 → 41 | 47.0 → 12.4 |
| ff, 27, 0.986 V | 749 → 165 | 301 → 56 | 152 → 34 | 109 → 28 | 41.3 → 8.9 |
| tt, 33, 0.84 V (the review's point) | 702 → 136 | 291 → 48 | 162 → 34 | 124 → 30 | 42.5 → 8.6 |

The estimated term is the quick loop estimate above, with the Kvco at lock of each corner (780, 658 and 796 MHz/V). The noise falls by 3.7 to 5.4 times over 100 kHz to 10 MHz and by 3.9 to 5.2 times at 10 kHz. At mid-window the after figures are lower still (ss, 0.809 V: 137, 57, 43 and 37 nV/√Hz, 9.1 ps), because the limit path adds noise near the top of the window. At ss and 0.977 V the head's noise at 1 MHz is 30% from the unit diodes and 20% from the mirror and copies, which reach the head through the limit units as the linear part nears its limit at 125 °C, then 21% from the diode units, 19% from the ring's head units and 7% from the fixed units. The deck takes 2 to 4 CPU seconds.

The v2i deck prints the same figures at 33 head units, mid-window vctrl and the corner's temperature (`noise_vctrl_10k_nv`, `noise_vctrl_1m_nv`, nV/√Hz), before (the v2i of f4332dc in this deck) and after (8c641cc):

| corner | 10 kHz | 1 MHz | span, rail ratio, ramped start error after | CPU s |
|---|---|---|---|---|
| tt | 703 → 137 | 162 → 34 | 2.225, 1.218, 0.02% | 18 → 33 |
| ss | 682 → 138 | 194 → 43 | 2.216, 1.321, 0.03% | 17 → 28 |
| ff | 721 → 144 | 146 → 29 | 2.126, 1.120, 0.02% | 18 → 32 |

## vco bench

| figure, tt / ss / ff | before (README) | attempt 1, c46cc17 | attempt 2, bb91fc5 | attempt 3, 356a5e9 | attempt 4, ec4d0aa | attempt 5, 8c641cc |
|---|---|---|---|---|---|---|
| chosen codes | 28, 33 / 32, 37 / 23, 27 | 28, 33 / 32, 37 / not run | 28, 33 / 32, 37 / 22, 26 | 29, 34 / 33, 38 / not run | 28, 33 / 32, 37 / 23, 27 | 28, 33 / 32, 37 / 23, 27 |
| `fmin_mhz` | 373.67 / 375.83 / 379.81 | 375.00 / 375.71 | 377.43 / 379.49 / 368.31 | 379.02 / 379.89 | 371.81 / 374.02 / 377.64 | 372.32 / 374.42 / 378.18 |
| `fmax_mhz` | 949.48 / 874.16 / 976.15 | 951.66 / 874.59 | 954.07 / 877.89 / 948.40 | 968.13 / 887.49 | 948.47 / 873.16 / 974.97 | 948.98 / 873.50 / 975.58 |
| `overlap_min_pct` | 88.42 / 80.14 / 93.12 | 88.26 / 80.37 | 87.54 / 79.28 / 91.11 | 91.41 / 82.45 | 89.22 / 80.86 / 94.04 | 89.07 / 80.74 / 93.87 |
| `f_vlimit_mhz` | 1072.46 / 977.13 / 1079.33 | 1074.95 / 977.93 | 1077.20 / 980.94 / 1048.50 | 1094.20 / 992.53 | 1072.00 / 976.61 / 1078.50 | 1072.40 / 976.93 / 1079.10 |
| `drift_room_min_pct` | 2.83 / 8.14 / -1.18 | 3.02 / 6.61 | 1.91 / 7.08 / 2.08 | 1.19 / 7.36 | 3.32 / 8.02 / -0.68 | 3.22 / 8.12 / -0.75 |
| `start_failures` (worst gap, °) | 0 / 0 / 0 | 0 (0.64) / 1 | 0 (0.09) / 0 (0.20) / 0 (0.14) | 0 (0.09) / 0 (0.20) | 0 (0.10) / 0 (0.20) / 0 (0.16) | 0 (0.10) / 0 (0.20) / 0 (0.14) |
| `bench_cpu_s` | 463 / 391 / 508 | 685 / 500 | 617 / 490 / 607 | 700 / 570 | 627 / 517 / 573 | 514 / 427 / 529 |

The bench CPU seconds were read with other simulations sharing the machine. Attempt 1 had the filtered long fixed part with 26 fixed units from 16 reference units and no precharge or source resistors. At ss the start from rest in code 32 still ran at 187 MHz at the end of the 300 ns deck, and the fixed part fell 1.6% more from -40 to 125 °C than before, which cost room at ss. Attempt 2 added the precharge and the source resistors with 27 fixed units, which matched the old slope but left the fixed part about 1.2% above its old current. Attempt 3 took it about 2% under. Both moved the band rule's placement. The room is set by a band edge at 400 or 800 MHz, and the rule places the lowest bottom at most 400/1.05 MHz, so a shift of about 1% in the fixed part moves an edge within the 3% step between codes or changes the code. At 1.2% over, ff took code 22 and gained room while tt and ss lost it. At 2% under, tt and ss took the next code up and lost room. Attempt 4 put the fixed part 0.6% under its old current, which kept the old codes and gained room at tt and ff, but at ss the top of code 37 at -40 °C fell to 864.2 MHz and left 8.02% at 800 MHz. Attempt 5 shortened the source resistors from 2.05 to 1.85 µm, which gives the fixed part about 0.2% more when cold.

## State after attempt 5

Attempt 5 is the design as built. It meets range, overlap, start and the v2i limit at every corner (1.2 times the highest `f_vlimit_mhz`, 1079.1 MHz at ff, is 1295 MHz against the divider's 2300 MHz at ss), and its drift room is better than before at tt (3.22 against 2.83%) and ff (-0.75 against -1.18%, still a miss). At ss it is 8.12% against 8.14%, so the room there is 0.02% worse, after five recorded attempts. The noise aim is met at tt and ff by the estimate (10.0 and 8.9 ps at the lock vctrl) but not at ss, where the lock point near the top of the window gives 12.4 ps against 12, with 9.1 ps at mid-window.

The limit still copies the short unit diodes unfiltered, and near the top of the window that path is the largest part of the noise at ss. The limit's gate does not carry vctrl, so the next step is the same filter on it, with a reference of its own. Past that, the head's noise is mostly the 32 diode units and the ring's own head units, so a further cut needs more diode units (more current again) or head units of lower gm per current in the ring.

The converter now has 170 transistors where it had 41 and draws about 350 µA at tt and mid-window where it drew 91 µA (an estimate from its branch currents). Its four control gates load vctrl with about four times the gate capacitance of the one before, next to the filter's 0.8 pF C3, which lowers the R3 pole by roughly a quarter. The filter takes about 3600 µm² of MIM and 6.5 mm of 0.35 µm poly.

## In the loop

In the clean-clone CI run of 148bba5 this v2i held every vco bench row, but the loop bench's early correction ratio at ff fell to 0.40, against 0.5 to 2 and 0.78 with the earlier v2i (icp_code 20 and pump gain 0.688 in both runs). So `spice/v2i.sp` was put back to the earlier design.

The miss was repeated with `make loop CORNER=ff` on commit 135fe3c (this v2i on e7bd28a), beside a run of e7bd28a itself, both on the schematic:

| figure at ff | earlier v2i, e7bd28a | this v2i, 135fe3c |
|---|---|---|
| band, icp_code, pump gain | 27, 20, 0.688 | 27, 20, 0.688 |
| Kvco, MHz/V | 795.6 | 797.2 |
| vctrl preset, V | 0.9771 | 0.9786 |
| filter capacitance, pF | 46.77 | 46.77 |
| early and late correction ratio | 0.777, 1.040 | 0.395, 0.770 |
| `cpu_core_state_s` | 106 | 889 |

Everything the bench takes from the blocks is the same, and both ratios fell, so the cause is not a drift of vctrl. Every measured cycle moved the filter by about half the charge of the earlier run at the same phase error (-9.1 against -18.0 fC in the first early cycle, both at -2.46 ns), so the pump ran at about half its current.

The cause is the state the transistor cycles start from, not the control gates' load. `core_state` solves the pll_core operating point at 27 °C and sweeps it to -40 °C. In this run gmin and source stepping failed at 27 °C and at the five points from -13 to -40 °C, and ngspice fell back each time to its 150 ns transient operating point. The points at 6.9, 0.2 and -6.5 °C were solved, but with the v2i's start node at 1.53 V and its sense drain at 0 V. The state written for -40 °C was the end of a 150 ns transient, in which nothing slow had settled:

| node at ff, -40 °C | state the bench used | DC solution |
|---|---|---|
| pump `pcp`, V | 1.106 | 1.030 |
| pump `ncp`, V | 0.742 | 0.798 |
| v2i `settle`, V | 0.019 | 1.890 |
| v2i filter midpoint, V | 0.924 | 1.103 |

The pump's bias lines carry 17 pF each and take microseconds to settle, so their errors of 75 and 56 mV cut both pump currents. The DC values are those of the sweep on e7bd28a, of the v2i and bias alone, and of the reruns below, which agree within 0.1 mV.

The same `core_state` deck was run three more times, twice with ngspice directly and once through the bench's own runner, and it converged at all 11 points each time, with the DC values above. The bench's `lock_run` deck, started from that converged state, gave early and late ratios of 0.704 and 0.870, inside the bound. Which points fall back is therefore not fixed by the netlist (the run on e7bd28a also needed source stepping at 27 °C), and no circuit change was made for it. The bench takes a fallback state at the corner's own temperature without a check, although its description accepts one only at the sweep's 27 °C start. In the converged run the ring started at a 1338 ps period, against 1298 ps in the run on e7bd28a, from operating points whose v2i, pump and ring nodes agree within 17 mV. That difference was not explained. On this branch `spice/v2i.sp` holds this design again.

## Model bench and attempt 6

The model bench (`make phase-noise`) reruns the noise deck at its two noise points with the band and vctrl that its own band rule and tuning give, and integrates the result through the phase-domain loop from 10 kHz to 25 MHz. On commit 135fe3c (the design of attempt 5 on e7bd28a) it gave a v2i term of 15.29 ps at 405 MHz and 11.44 ps at 795 MHz at tt, against 12 ps. At the 405 MHz point (band 28, vctrl 0.561 V) the head current's noise at 1 MHz was 41% from the ring's 33 head units, 35% from the 32 diode units, 19% from the fixed units and 3% from the control devices, and the shares hardly change from 1 to 4 MHz. Referred to vctrl the noise falls only from 49 to 37 nV/√Hz between 100 kHz and 1 MHz and stays near 36 nV/√Hz above, so the reference filter has done its work, and what is left is mostly the thermal noise of the devices that carry the head current.

Attempt 6 (commit d31b8a7) gives the ring's head units and the v2i's diode units w=3 l=2 in place of w=6 l=1. The copy ratio is unchanged, and at a w/l of 1.5 each unit runs deeper in strong inversion at a lower gm per current. The v2i deck (`make v2i`, 33 head units at mid-window and the corner's temperature) and the model bench gave, before (135fe3c) and after (d31b8a7):

| corner | v2i deck, 10 kHz and 1 MHz, nV/√Hz | span, rail ratio | v2i term at 405 and 795 MHz, ps | jitter at 405 and 795 MHz, ps |
|---|---|---|---|---|
| tt | 137.3, 34.1 → 118.5, 27.6 | 2.225, 1.218 → 2.263, 1.187 | 15.29, 11.44 → 12.46, 9.46 | 30.36, 20.59 → 29.21, 19.59 |
| ss | 138.2, 43.4 → 118.1, 36.1 | 2.216, 1.321 → 2.226, 1.188 | not run → 15.23, 13.66 | not run → 29.10, 20.03 |
| ff | 144.2, 29.0 → 127.3, 23.3 | 2.126, 1.120 → 2.170, 1.111 | not run → 10.18, 8.04 | not run → 34.88, 25.56 |

The term is met at ff and at 795 MHz at tt, and missed at 405 MHz at tt and at both points at ss. The vco bench (`make vco`) on d31b8a7, against attempt 5 as recorded in the table above:

| figure, tt / ss / ff | attempt 5, 8c641cc (table above) | attempt 6, d31b8a7 |
|---|---|---|
| chosen codes | 28, 33 / 32, 37 / 23, 27 | 29, 34 / 33, 38 / 23, 27 |
| `fmin_mhz` | 372.32 / 374.42 / 378.18 | 377.63 / 374.91 / 370.88 |
| `fmax_mhz` | 948.98 / 873.50 / 975.58 | 954.38 / 864.05 / 965.52 |
| `overlap_min_pct` | 89.07 / 80.74 / 93.87 | 89.51 / 80.23 / 95.41 |
| `f_vlimit_mhz` | 1072.40 / 976.93 / 1079.10 | 1058.2 / 948.18 / 1056.4 |
| `drift_room_min_pct` | 3.22 / 8.12 / -0.75 | 3.11 / 2.76 / 5.62 |
| `start_failures` (worst gap, °) | 0 (0.10) / 0 (0.20) / 0 (0.14) | 0 (0.09) / 0 (0.20) / 0 (0.16) |
| `f_top_bare_mhz` | not in the table | 2103.9 / 1696.9 / 2643.5 |
| `bench_cpu_s` | 514 / 427 / 529 | 660 / 506 / 587 |

Every row holds, and the drift room now holds at ff as well. The longer head units need more voltage across them, so the head current at the top of the window falls sooner as the core voltage rises. At ss, code 63 and vctrl at 1.3 V, the head lost 5.7% at -40 °C and 10.7% at 125 °C from a core at 1.0 V to one at 1.3 V, against 3.4 and 4.9% with w=6 l=1. That lowers `f_vlimit_mhz`, moves tt and ss one code up and takes the bare ring's top at ss to 1696.9 MHz, further under the 1.8 GHz planned for extraction. The loop bench was not run on d31b8a7.

At ss the 405 MHz point (band 33, vctrl 0.533 V) is now about 31% fixed units, 30% head units, 30% diode units and 6% control devices at 1 MHz, and the 795 MHz point (band 38, vctrl 1.013 V) is 67% the limit path (unit diodes 41%, mirror and copies 27%). These shares come from the noise deck at the model bench's operating points.

## What is left

The following were tried only with the noise deck at the model bench's operating points of d31b8a7 (tt operating points of 135fe3c), with the model's own loop, and not on the benches. The same 6 MΩ and 12 pF filter between the unit diodes and the 52 limit gates takes the 795 MHz term from 13.66 to 7.50 ps at ss and from 9.75 to 6.82 ps at tt, and leaves the 405 MHz term within 0.1 ps. It keeps the DC currents, but it needs its own start-up path like the fixed filter's. Fixed and reference units of w=1 l=16 take the 405 MHz term at ss to 14.22 ps, but they also cut the head current there by 4 to 6%, which moves the bands. Head and diode units of w=2 l=2 reach 11.67 ps at tt on the operating points of 135fe3c, with more headroom lost than at w=3 l=2.

So at 405 MHz, where vctrl sits near the bottom of the window and the fixed part carries most of the head current, the noise left is the thermal noise of the three groups in the head current's path (fixed units, diode units and head units), in about equal parts at ss. A cut of the missing 20% in amplitude at ss needs lower gm per current in all three within the headroom at the top of the window, for example source degeneration with kit resistors in the diode and head units (the noise deck's head extraction then has to carry the resistors along), or a smaller share of fixed current at the bottom of the window.
