# Control logic (pll_ctrl)

pll_ctrl starts the synthesiser, calibrates its bands, trims the pump, moves the frequency while the clock runs and reports lock. Everything runs on ref_clk (50 MHz) except the modulator, the receiving end of the word handshake and the fb_clk counter, which run on fb_clk. rst_n is asserted asynchronously and released through two flops in each domain, so a register write within two ref_clk cycles of the release is lost. The numbers below come from `coiquad/control.py` through the generated package `rtl/pll_ctrl_pkg.sv` (`python3 rtl/gen_pkg.py`), which is the one place to change them.

| module | job |
|---|---|
| regs | register block, word check |
| sequencer | start-up, calibration steps, pump, vforce and modulator controls |
| band_cal | band search, band table, band choice for a word |
| gain_trim | pump code row for the present band, single codes ahead of a hop |
| step_ctrl | slewed moves, hops, word handshake to fb_clk |
| lock_detect | lock flag from window counts |
| fb_counter | fb_clk edge count, passed to ref_clk as a Gray code |
| mash111 | MASH 1-1-1 modulator, pipelined build (`PIPELINED = 1`) |

The ports, registers, sequences and lock rule as a user sees them are in the datasheet (section Control logic). This page covers how the modules carry them out.

## Start-up and calibration

Nothing moves until CTRL.enable is set. The sequencer then waits BIAS_WAIT_CYCLES with cp_en low and force_lo high. The band search counts fb_clk edges over COUNT_CYCLES reference cycles at ratio COUNT_RATIO (the modulator is held in reset and gives exactly 8). Every count follows FORCE_SETTLE_CYCLES of settling after the band code or the window end changes, so a count takes about 290 reference cycles, one more where vforce switches ends (one cycle with neither end forced).

Each band is the highest code whose bottom count meets the limit of `control.choose_bands`, found by bisection over the codes above the previous band (one count at the lowest candidate, then up to six), and its top is then counted at vref_hi. The next limit is min(bottom × SPACING, top × OVERLAP), computed by a shift-add multiplier in 24 cycles. Bands are added until one's top reaches TOP_COUNT and there are at least two. A top at or below its bottom fails calibration too, since it leaves no gain to trim.

The band for the word is then chosen as in `control.choose`, exactly, from the square of the word and products of counts (30 cycles plus 15 to 27 a band). The pump row for that band takes 221 cycles, the word crosses to fb_clk, and then in one cycle vforce is released, cp_en rises and the modulator starts. In a development testbench with two bands the whole start took 5,700 reference cycles (114 µs), 4,379 of them in the search.

If the rule finds no band, or no band holds the word, the sequencer stops in state 7 with cal_fail set, cp_en low and force_lo high, on the lowest band found (code FIRST_CODE if none). The next good FREQ write starts again from the choice, or from the search when no band was found, and cal_start always searches again.

## Gain trim

icp_code = round(PUMP_CONSTANT × nint / (count_hi − count_lo)), clamped to 1 to 63, as `control.icp_code`. For the present band gain_trim keeps a row of codes for nint 7 to 17, filled by a shift-subtract divider in 20 cycles an entry. Every word change loads the code of its nint in the same cycle, so the pump always matches the band and the word that the modulator is given.

## Moves

A FREQ write whose word the present band holds is walked there by `control.slew`: one word every SLEW_CYCLES reference cycles, the first three cycles after the write. Any other word takes a hop, whatever its size. We choose the new band, compute `control.hop_word` (51 cycles) and the new band's pump code, walk in the old band to the hop word, and then change band code, word and icp_code in one cycle. The pump row of the new band follows (221 cycles, busy stays high). A write during a move retargets it from the present word. The lock flag stays up through a walk and drops at a hop.

Each word reaches the modulator through a toggle handshake with two-flop synchronisers both ways, and a newer word waits until the last one is acknowledged. A round trip takes at most three fb_clk and three ref_clk cycles. The pipelined modulator then gives exactly the single-cycle sequence of `coiquad/mash.py` PIPELINE_EDGES (7) edges later, and the divider loads a ratio two edges after it settles.

## Lock

fb_clk edges are counted in windows of LOCK_WINDOW reference cycles that open and close on the falling edge of ref_clk. Lock is declared when LOCK_WINDOWS windows in a row each count within one edge of LOCK_WINDOW and total exactly LOCK_WINDOWS × LOCK_WINDOW. While locked, the windows' differences are added up, and the flag drops when the sum reaches LOCK_SLIP either way or one window is off by two or more. A constant 1% error therefore drops lock within three windows, while the one-edge swings of a slewed move do not. `control.LockDetector` is the same rule window by window.

## Timing

`flow/pll_ctrl.sdc` constrains ref_clk at 20 ns and fb_clk at 4.02 ns, the shortest of calibration and lock, and gives ratio 3.26 ns after an fb_clk edge. The figures and their runs are in the file.
