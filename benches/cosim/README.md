# Modulator in d_cosim

The loop decks run the real `mash111` RTL inside ngspice through XSPICE's `d_cosim` model and Icarus Verilog (`simulation="ivlng"`). The bench-only top `mash_cosim_top.sv` fixes the word at compile time, so the only signals crossing into Verilog are fb_clk and rst_n, and the only ones coming back are the five ratio bits. `mash_cosim.inc` holds the subcircuit `mash_cosim` that the loop decks instantiate.

| port | direction | meaning |
|---|---|---|
| fb_clk | in | feedback clock, sensed at vdd/2 |
| rst_n | in | modulator reset, low active, sensed at vdd/2 |
| r0..r4 | out | ratio bits, each driven by a `sky130_fd_sc_hd__buf_2` with 10 fF of wire |
| vdd, vss | supply | vss must be node 0, because the bridges drive against ground |

## Building and running

```
tclsh benches/cosim/build.tcl build/cosim/mash_cosim.vvp 15 393216 0
SIGNOFF_HEADER=build/headers/tt.spice ngspice -b benches/cosim/mash_cosim_tb.sp
python3 -m coiquad.mash build/cosim/mash_cosim_tb.txt --nint 15 --frac 393216 --release 35e-9 --reset-ratio 15
```

The arguments of `build.tcl` are the output, the integer part, the fractional word and the dither enable. The fragment loads `build/cosim/mash_cosim.vvp` relative to the working directory, so decks are run from the top of the repository, and a deck that includes it must also include `sky130_fd_sc_hd.spice` once. The last command samples the ratio lines 2 ns before each fb_clk edge and compares them with the bit-true reference in `coiquad/mash.py`. It prints `sequence_errors` and exits non-zero on any difference.

## Timing

The ratio register's clock-to-output time is the d_cosim `delay` of 300 ps. With the bridges and the buffer, a ratio line crosses vdd/2 between 0.46 and 0.58 ns after fb_clk does (from `mash_cosim_tb.sp` at tt, ss and ff). The bridges are set to 10 ps (adc_bridge) and 100 ps edges (dac_bridge), because XSPICE would otherwise add 1 ns to each.

After rst_n rises, the first two fb_clk edges go to the reset synchroniser and the ratio stays at its reset value. The bench top sets that value to the integer part, so a loop started near lock divides by 15 for those cycles instead of 8. The modulator's first output appears after the third edge and is loaded by the divider at the fourth.

## Things to know

- The Icarus shim lists the top's inputs and then its outputs in declaration order, and a vector port is given MSB first. The bench top uses single-bit ports to keep the order plain.
- The shim sets every input to 0 before the `always_ff` blocks start waiting, so a reset that is low from time zero is never seen as an edge. The bench top re-applies the reset 10 ps in (see `doc/failures/mash-cosim-reset-missed.md`).
- When Icarus cannot open the `.vvp` file it prints "Unable to open input file" and ngspice carries on with the ratio lines at 0 V. The decks check that the lines toggle, and the loop driver also searches the log for that message.
- A maximum step that pins every step and divides the bridge delays ends in "timestep too small" (see `doc/failures/mash-cosim-timestep.md`).
- Only one Icarus instance per ngspice run has been used. The shim passes its context through a static variable, so a second instance was not tried.
