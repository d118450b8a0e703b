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
| cp_en | in | pump enable; while it is low the pfd holds UP and DN low as well |
| force_lo, force_hi | in | hold vctrl at vref_lo or vref_hi (calibration) |
| ratio[4:0] | in | divider ratio for the next feedback cycle, from mash111 |
| fb_clk | out | divided and retimed clock to the logic |
| clk_out[3:0] | out | 0°, 90°, 180°, 270°, each for a `sky130_fd_sc_hd__clkbuf_16` input and 50 fF |

The ratio must be stable from one clock cycle plus 0.3 ns to one clock cycle minus 0.2 ns before each rising
edge of fb_clk, and a ratio that settles after fb_clk edge k sets the interval between edges k+2 and k+3.
At ratio 5 and 800 MHz the modulator therefore has 4.7 ns from its clock edge. At power-up the divider's
registers rest at ratio 4, so the first interval is short and every interval from the first fb_clk edge on
follows the ratio lines.

## Control logic

The control logic `pll_ctrl` (`rtl/`, synthesisable SystemVerilog) starts the synthesiser, chooses its band,
trims the pump, reports lock and moves a running clock. It runs on ref_clk, except the modulator, the
receiving end of the word handshake and the fb_clk counter, which run on fb_clk. Its numbers come from
`coiquad/control.py` through the generated package `rtl/pll_ctrl_pkg.sv`, and the model and the benches read
the same module. How the modules carry this out is described in `doc/logic.md`.

| port | direction | clock | meaning |
|---|---|---|---|
| ref_clk | in | | 50 MHz reference |
| rst_n | in | asynchronous | reset, active low, released through two flops in each clock domain |
| reg_we, reg_addr[2:0], reg_wdata[31:0] | in | ref_clk | register write, taken at a rising edge of ref_clk |
| reg_rdata[31:0] | out | | register at reg_addr |
| fb_clk | in | | divider output |
| lock | out | ref_clk | lock flag |
| band_code[5:0], icp_code[5:0], cp_en, force_lo, force_hi | out | ref_clk | to the analog core |
| ratio[4:0] | out | fb_clk | divider ratio |

| address | register | fields | reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] cal_start (write 1 to calibrate again, reads 0), [2] dither_en | 0 |
| 1 | FREQ | [24:20] nint, [19:0] frac; a write starts a move | nint 8, frac 0 |
| 2 | STATUS, read only | [0] lock, [1] busy, [2] cal_fail, [3] bad_word, [6:4] band index, [12:7] icp_code, [16:13] state | 0 |
| 3 | OVERRIDE | [5:0] band code, [6] band override, [12:7] icp code, [13] icp override (test only) | 0 |
| 4 | BAND | write [2:0] to select an entry; read [5:0] code, [17:6] count at vref_lo, [29:18] count at vref_hi, [31] valid | 0 |

A FREQ word with nint outside 8 to 16, or a nonzero frac at 16, is refused. bad_word is set, the word is
ignored and the clock keeps running. The next good word clears bad_word. A register write within two
reference cycles of the release of rst_n is lost. STATUS.state reads 0 off, 1 bias wait, 2 band search,
3 band choice, 4 trim, 5 launch, 6 running and 7 calibration failed.

### Start-up and calibration

Nothing moves until CTRL.enable is set. The steps below are counted in reference cycles of 20 ns.

| step | cycles | outputs |
|---|---|---|
| bias and pump bias lines settle | 1024 | cp_en low, force_lo high |
| each count: vctrl settles at the window end, then fb_clk is counted at ratio 8 | 32 + 256 | cp_en low, force_lo or force_hi, ratio 8 |
| band search: per band one count, up to six bisection counts, one count at vref_hi | up to 8 counts | |
| band choice for the word | 30 + 15 to 27 a band | |
| pump code row of the band, nint 7 to 17 | 221 | |
| launch: vforce released, cp_en high, modulator started | 1 | |
| lock declared after four windows | 256 or more | lock high |

The pump's UP and DN currents come within 1% of their settled values 8.74, 9.97 and 7.57 µs after a 1 µs
supply ramp at tt, ss and ff (`make cp` at each corner, schematic), so the 20.5 µs wait has about twice the
slowest. In the logic bench a cold start locks 124.1, 125.4 and 131.2 µs after enable with the tt, ss and ff
parameter sets. The band rule is that of `coiquad/bands.py` in counts, one count being 1.5625 MHz of ring
frequency. If no band can be chosen, or none holds the word, STATUS.cal_fail is set and the ring keeps
running with cp_en low and vctrl held at vref_lo in the lowest band found (code 1 if none). The next good
FREQ write, or cal_start, starts again.

The start-up figures above come from decks that ramp the supply from 0 to 1.8 V in 1 µs, and the wait of
1024 cycles holds for such a ramp. v2i's fixed part takes its gate through a 6 MΩ, 12 pF filter, a time constant of
72 µs, whose bypass opens a few microseconds after v2i's unit current is up. After a slower ramp the bypass
opens before the supply is up, and the filter then charges on its own time constant. In that case
CTRL.enable and cal_start must wait until the filtered reference has settled, which takes several time
constants after the supply is up. A calibration started earlier counts a ring that still runs slow, so its
bands are chosen too high for the settled ring.

### Gain trim

icp_code = round(352 × nint / (count_hi − count_lo)), held within 1 to 63, from the band's two counts. The
code is written again whenever nint changes, in-band moves and hops included, in the same reference cycle
as the word. The constant gives the largest least phase margin over the three corners' parameter sets
(`model` bench, design review H3).

### Moves

| move | what the logic does | what the tile sees |
|---|---|---|
| target held by the present band | the word walks to the target, a 256th of the word every 8 reference cycles (a 10% move takes 4 µs), first step 3 cycles after the write | the clock ramps, lock stays high |
| target outside the present band, any size | the word walks in the old band to the frequency that the new band gives at the same vctrl, then band code, word and icp_code change in one reference cycle | the clock keeps toggling, lock drops at the change and returns after reacquisition, busy stays high while the new band's pump row is computed (221 cycles) |
| write during a move | the move is retargeted from the present word | as above |
| refused word | nothing moves | bad_word high, the clock runs on |

The walk's rate keeps the phase error under 10 ns, half the pfd's range, at every corner's lowest
crossover with the modulator running (7.9, 8.0 and 7.1 ns in the model at tt, ss and ff, 8.7 ns in the logic
bench). On transistors an upward hop at tt gives no missing or runt pulse, but its first cycles run up to
7.8% fast while the newly switched head units charge the ring's core (`hop` bench, not met, see the README).

### Lock

fb_clk edges are counted in windows of 64 reference cycles that open and close on the falling edge of
ref_clk. Lock is declared when four windows in a row each count within one edge of 64 and total exactly 256.
While locked, the windows' differences are summed, and lock drops when the sum reaches two either way or
one window is off by two or more. A ring 1% short therefore drops lock within 176 reference cycles in the
logic bench, while the one-edge swings of a walked move do not.

### Timing

`flow/pll_ctrl.sdc` constrains ref_clk at 20 ns and fb_clk at 4.02 ns, its shortest period (the ring at
code 63 and vref_hi at ff, counted at ratio 8). The ratio must be stable 3.26 ns after an fb_clk edge. The
word reaches the modulator through a toggle handshake with two-flop synchronisers both ways, and the
pipelined modulator gives its first ratio of a new word 7 fb_clk edges later.

## Blocks at the typical corner

From `make decks` in the fresh-clone CI run of commit 42f74fb (every `benches/*_tb.sp` at tt, one run each,
schematic), except the pfd and cp rows, which name their runs, and the divider rows, which are from the CI run
of 180bc96.
Transistor counts are from `coiquad/netlist.py`.

| block | transistors | figure | value |
|---|---|---|---|
| bias | 87 | nbias unit current at 27 °C, and over -40 to 125 °C | 5.05 uA, 4.50 to 5.64 uA |
| | | window vref_lo / vref_hi | 0.504 / 1.198 V |
| | | pump unit current, Icp·R1 at code 32 | 0.391 uA, 0.200 V |
| | | start-up of the bias block alone in a 10 us supply ramp | 7.2 us |
| pfd | 124 | reset pulse (fb late / fb early), pfd deck through `coiquad.ngspice` on 713b050 | 419 / 418 ps |
| | | largest UP or DN and vctrl change over three cycles with en low, same run | 0.45 mV, 0.045 mV |
| cp | 236 | current-steered, UP/DN mismatch at code 32 over 0.5 to 1.2 V, leakage with en low | 0.77 %, 0.25 nA |
| | | lock offset, gain around it, departure from a straight line over ±5 ns (`cp_gain` deck through `coiquad.ngspice` on 713b050, pfd with its enable) | +56 ps, 1.027, 39.5 ps |
| lpf | 0 | R1, C1, C2, R3, C3 | 16.0 kΩ, 50.1 pF, 2.02 pF, 16.0 kΩ, 0.97 pF |
| | | zero, poles | 199 kHz, 3.12 and 17.2 MHz |
| vforce | 11 | on resistance low / high, leakage | 322 / 331 Ω, 0.008 nA |
| v2i | 171 | current over the window, rail over window top, worst of -40, 27 and 125 °C | 2.37, 1.20 |
| | | noise referred to vctrl at 10 kHz / 1 MHz, 33 head units, mid-window | 117 / 26.1 nV/√Hz |
| ring | 154 | frequency in its deck, settled gap offset, quadrature settling after a latched start | 401 MHz, 0.03°, 6.2 ns |
| outbuf | 10 | delay, open-loop duty, power at 800 MHz | 132 ps, 48.0 %, 495 uW |
| dutyreg | 5 | duty 1 us after a skewed start, 800 / 400 MHz | 49.76 / 49.24 % |
| tspc23, mmd, retime | 55, 375, 13 | ratio errors for 5, 16 and 20 at 800 MHz (run of 180bc96) | 0 |

The drift deck (`make drift`, band code 37 at mid-window over -40 to 125 °C, ±5%) is run on its own at each
corner, and its last results are in `doc/runs/drift.txt`. It is left out of `make decks` to save CI about
four CPU-minutes, since the vco bench judges the same drift at every corner in sign-off (its drift room).

## Outputs: quadrature, duty and power

Quadrature and duty come from the phases bench, one mismatch sample a run: the oscillator subcircuit as the
product wires it (v2i, ring, the four buffers with their regulators, the divider's dummy loads on the other
taps and a copy of its clock-input load on phase 0), the bias block, and a clkbuf_16 input with 50 fF on every
output. At 800 MHz it runs from the operating point, with the ring, gates, regulators and averages preset
near their running levels, until every vadj moves by under 10 mV/us between the halves of a 12-cycle window
(a first block of 253 cycles, then blocks of 53 up to 677 cycles, or the bench fails). That run steps at
1/32.5 of the sample's own period. The edges are then timed over 8 cycles at 1/128 of the period, and the
halves of those 8 cycles must agree within 0.5 degree and 0.15% of duty. 600 and 400 MHz follow, each from
the levels of the frequency before, and are read 16 cycles after their starts at 1/32 of the 800 MHz period,
with the regulators still moving.

The ten samples below are from the fresh-clone CI run of commit 42f74fb (schematic, tt, 27 °C). Three samples at
each end of the temperature range, on an earlier netlist and read before the regulators settled, are in
`doc/runs/phases_temperature.txt`, and the gaps, duty cycles and share of each stage of a run of commit
231e080, before the ring and the buffers' front end were widened, in `doc/runs/phases_tt.txt`.

| sample | quadrature error at 800 MHz, settled (deg) | duty error at 800 MHz, settled (%) | quadrature error at 400 MHz, regulators moving (deg) | worst duty error over 400, 600 and 800 MHz (%) |
|---|---|---|---|---|
| 1 | 1.20 | 1.01 | 3.08 | 1.01 |
| 2 | 3.43 | 1.15 | 5.30 | 1.21 |
| 3 | 1.25 | 1.12 | 1.91 | 1.12 |
| 4 | 1.75 | 1.11 | 2.36 | 1.17 |
| 5 | 2.41 | 1.00 | 2.37 | 1.11 |
| 6 | 0.51 | 1.03 | 1.04 | 1.11 |
| 7 | 0.78 | 0.94 | 2.06 | 0.94 |
| 8 | 2.07 | 0.98 | 1.69 | 0.98 |
| 9 | 1.33 | 0.89 | 1.26 | 0.89 |
| 10 | 0.87 | 1.06 | 1.82 | 1.24 |

Over the ten samples at 800 MHz, the ring moved a gap by up to 1.54°, the buffers' first stage by up to
1.26°, the regulator by 0.93°, the rest of each buffer by 0.61° and the coupling capacitors by 0.12°. Every
sample settled within its first block. At 400 MHz, read before its regulators settle, sample 2 reads 5.30°.

Power comes from the integer bench, which runs the whole loop on transistors at N = 16 with one supply branch
a block. From the fresh-clone CI run of commit 42f74fb (schematic, tt, 800 MHz, outputs loaded as above):

| block | power (mW) | share |
|---|---|---|
| outbuf (four) | 2.02 | 42.5 % |
| ring | 0.97 | 20.4 % |
| divider | 0.75 | 15.9 % |
| v2i | 0.68 | 14.3 % |
| bias | 0.13 | 2.7 % |
| retime | 0.09 | 1.9 % |
| dutyreg (four) | 0.06 | 1.2 % |
| cp | 0.04 | 0.8 % |
| pfd | 0.02 | 0.5 % |
| vforce, lpf | 0.00 | 0 |
| all analog blocks | 4.76 | |

The reference spur is measured from the rising edges of clk0 in the same run. On the schematic it read
-53.9 dBc at tt and -75.3 dBc at ss, with the largest bin between the carrier and the spur at -51.3 and
-77.2 dBc. The loop was still 467 ppm (tt) and 738 ppm (ss) off lock over the seven measured reference
cycles, so the record does not yet resolve a spur near -50 dBc. The row is judged on the drawn and extracted
ring, which is not built yet.

## Oscillator and loop

The vco, loop and divider benches' figures at the three corners, with their runs and commits, are in the
results of the README. Bands are chosen at each corner by the rule in `coiquad/bands.py`: the lowest band is
the highest code whose bottom is at most 400 MHz / 1.05, each next band the highest code at most 1.18 above
the last and overlapping it by 10%, until a top reaches 840 MHz. A target takes the band with the most room
both ways.

The whole loop on transistors (`make loop-full`) was last run at tt on an earlier netlist (`doc/runs/loop_full_tt.txt`).
It pulled towards lock from preset codes with fb_clk 6 ns early, but was still 121 ppm off after 3 us, so that
run does not show lock.

## Loop dynamics and phase noise

The loop is a type-II third-order loop with a crossover of 0.60 to 0.87 MHz over every band, integer ratio
and the window, set by the gain trim of the control logic (section Control logic). The same pump constant
serves every corner.

From the model bench in the clean-clone CI run of 049ca2c (schematic, model estimate from simulated device
noise), with the logic's trim:

| figure | tt | ss | ff |
|---|---|---|---|
| least phase margin, every band, Nint 8 to 16 and the window (deg) | 55.6 | 53.1 | 56.6 |
| random jitter, 10 kHz to 25 MHz, 405 MHz fractional (ps rms) | 27.9 | 27.6 | 34.0 |
| random jitter, 10 kHz to 25 MHz, 795 MHz fractional (ps rms) | 17.7 | 18.4 | 20.6 |
| settle of a 10% step without the modulator (us) | 3.78 | 4.92 | 2.82 |

The jitter includes the modulator's quantisation through the loop and its folding by the pump's measured
charge curve, v2i and bias, the ring, the filter resistors and the pump current. The divider, retime, pfd
and output buffers are not in it yet. The reference is taken as a crystal oscillator of ordinary grade
(−130 dBc/Hz at 1 kHz, −155 dBc/Hz floor), which adds 0.12 ps. With the modulator and dither running, the
frequency averaged over one reference cycle wanders by about 800 to 1600 ppm rms at 405 MHz, so a step does not
settle to 100 ppm in that sense (see the README).

The plot below is from `make phase-noise CORNER=ff` on commit 5594c21, outside signoff, whose ring term at
ff read 16.1 ps against 20.7 ps in the CI run.

![phase noise by source at ff, 405 MHz](phase_noise_ff.png)

