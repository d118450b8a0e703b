# coiquad datasheet

coiquad multiplies a 50 MHz reference by N = Nint + frac/2^20 (Nint 8 to 16) and gives four clock phases
90° apart at 400 to 800 MHz. This page gives the figures measured so far. Every figure below comes from the
schematic with junction areas and estimated wire loads, not from an extracted layout, and names the run that
made it. Nothing has been drawn yet.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref_clk | in | 50 MHz reference |
| band_code[5:0] | in | head-source units enabled in the ring (active high) |
| icp_code[5:0] | in | pump current in units of vref_hi / 192 kΩ / 16 (0.39 µA at tt), where 192 kΩ is the bias block's resistor of twelve R1 segments |
| cp_en | in | pump enable |
| force_lo, force_hi | in | hold vctrl at vref_lo or vref_hi (calibration) |
| ratio[4:0] | in | divider ratio for the next feedback cycle, from mash111 |
| fb_clk | out | divided and retimed clock to the logic |
| clk_out[3:0] | out | 0°, 90°, 180°, 270°, each for a `sky130_fd_sc_hd__clkbuf_16` input and 50 fF |

The ratio must be stable from one clock cycle plus 0.3 ns to one clock cycle minus 0.2 ns before each rising
edge of fb_clk, and a ratio that settles after fb_clk edge k sets the interval between edges k+2 and k+3.
At ratio 5 and 800 MHz the modulator therefore has 4.7 ns from its clock edge. At power-up the divider's
registers rest at ratio 4, so the first interval is short and every interval from the first fb_clk edge on
follows the ratio lines.

## Blocks at the typical corner

From `make decks` in the CI run of commit 0987a27 (every `benches/*_tb.sp` at tt, one run each, schematic), except
the v2i and divider rows, which are from the CI run of 180bc96 after those blocks changed.
Transistor counts are from `coiquad/netlist.py`.

| block | transistors | figure | value |
|---|---|---|---|
| bias | 87 | nbias unit current at 27 °C, and over -40 to 125 °C | 5.05 uA, 4.50 to 5.64 uA |
| | | window vref_lo / vref_hi | 0.504 / 1.198 V |
| | | pump unit current, Icp·R1 at code 32 | 0.392 uA, 0.201 V |
| | | start-up in a 10 us supply ramp | 7.2 us |
| pfd | 112 | reset pulse (fb late / fb early) | 429 / 463 ps |
| cp | 230 | UP/DN mismatch at code 32 over 0.5 to 1.2 V | 1.13 % |
| | | lock offset, incremental gain around it at code 32 (`cp_gain` deck, CI run of a857971) | −86 ps, 0.924 |
| lpf | 0 | R1, C1, C2, R3, C3 | 16.0 kΩ, 50.1 pF, 2.02 pF, 16.0 kΩ, 0.87 pF |
| | | zero, poles | 199 kHz, 3.28 and 18.3 MHz |
| vforce | 11 | on resistance low / high, leakage | 322 / 331 Ω, 0.008 nA |
| v2i | 41 | current over the window, rail over window top, worst of -40, 27 and 125 °C (run of 180bc96) | 2.22, 1.22 |
| ring | 154 | frequency in its deck, settled gap offset, quadrature settling after a latched start | 408 MHz, 0.04°, 3.5 ns |
| outbuf | 10 | delay, open-loop duty, power at 800 MHz | 223 ps, 47.8 %, 420 uW |
| dutyreg | 5 | duty 1 us after a skewed start, 800 / 400 MHz | 50.08 / 49.96 % |
| tspc23, mmd, retime | 55, 375, 13 | ratio errors for 5, 16 and 20 at 800 MHz (run of 180bc96) | 0 |

The drift deck (`make drift`, band code 37 at mid-window over -40 to 125 °C, ±5%) is run on its own at each
corner, and its last results are in `doc/runs/drift.txt`. It is left out of `make decks` to save CI about
four CPU-minutes, since the vco bench judges the same drift at every corner in sign-off (its drift room).

## Oscillator and loop

The vco, loop and divider benches' figures at the three corners, with their runs and commits, are in the
results of the README. Bands are chosen at each corner by the rule in `coiquad/bands.py`: the lowest band is
the highest code whose bottom is at most 400 MHz / 1.05, each next band the highest code at most 1.18 above
the last and overlapping it by 10%, until a top reaches 840 MHz. A target takes the band with the most room
both ways.

The whole loop on transistors (`make loop-full`) was last run at tt on an earlier netlist (`doc/runs/loop_full_tt.txt`).
It pulled towards lock from preset codes with fb_clk 6 ns early, but was still 121 ppm off after 3 us, so that
run does not show lock.
