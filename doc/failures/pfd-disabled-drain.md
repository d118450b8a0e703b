# pfd: pulses with the pump disabled move vctrl

With cp_en low the pump's units have no source current, but the pfd still answered every ref and fb edge. Each UP or DN pulse connected a steering node, whose units' sources float, to the pump's output, so the filter charge moved with every reference cycle (vctrl -9 mV in 25 ns at tt). The logic holds cp_en low during calibration, after a failed calibration and at a hop, so vctrl had to be held through those.

## Fix

The pfd has an enable input, and pll_core drives it from cp_en. The first gate of each of the four output lines is a kit nand2 with en on its second input (`nand2_4` for upb and dnb, `nand2_2` ahead of the `inv_4` for up and dn), so UP and DN stay low and UPB and DNB high while en is low. The flops and their delayed reset are those of the pfd before the enable and keep running while en is low, so the detector leaves its disabled time with both flops cleared or inside one reset pulse. Every other pfd in the benches ties en high.

The nand2's pull-down is two nmos in series, so each line turns its steering switch on a little later than behind the inverter it replaces, while it turns it off as before, and the pulse on UP and DN is 4 to 6% shorter. At ss that moves it toward the plan's 500 ps. At ff it leaves 10 ps above the plan's 300 ps.

## Checked

pfd_tb has a third detector with its pump and filter. Its enable falls 3 ns before the first reference edge, with the pump's units still in their running state, stays low for three reference cycles with fb late by 1 ns, and rises again. The deck fails if UP or DN rises above 10% of the supply or vctrl moves by more than 0.5 mV while en is low, or if the first cycle after en rises does not pass 1 ns on UP. With that enable tied high, which is the pfd as it was before, the same detector read 1.88 V pulses and vctrl +2.77 mV at tt in attempt 1's copy of the deck and failed both checks.

| pfd_tb on 713b050 (schematic) | tt | ss | ff |
|---|---|---|---|
| reset pulse, fb late / early, pfd without enable (ps) | 437.8 / 437.1 | 612.8 / 614.3 | 330.7 / 328.3 |
| reset pulse, fb late / early, gated drivers (ps) | 418.8 / 417.7 | 584.9 / 587.1 | 313.9 / 309.9 |
| largest UP or DN with en low (V) | 0.00045 | 0.00040 | 0.00048 |
| vctrl change over three cycles with en low (mV) | 0.045 | 0.059 | 0.031 |
| first lag after en rises (ps) | 1005.1 | 1005.8 | 1006.1 |
| CPU s | 119 | 123 | 111 |

The deck still fails at ss on the pulse, which stays over the plan's 500 ps as it did without the enable (doc/failures/pfd-reset-spread.md). The drain checks pass at every corner.

The integer bench (signoff sim on 713b050, schematic) solved pll_core's operating point with this pfd at tt, ss and ff and locked at each.

| integer bench on 713b050 | tt | ss | ff |
|---|---|---|---|
| pll_core operating point (CPU s) | 30 | 84 | 226 |
| ref_spur (dBc) | -75.3 | -71.5 | -62.1 |
| power (mW) | 4.01 | 3.60 | 4.55 |
| lock error over the measured cycles (ppm) | 6.8 | -1190 | -14.8 |
| whole bench (CPU s) | 642 | 554 | 1479 |

The loop bench (same commit) solved its pll_core operating point and met its lock, agreement and transistor-cycle rows at ss and tt.

| loop bench on 713b050 | tt | ss |
|---|---|---|
| pll_core operating point (CPU s) | 24 | 83 |
| lock (ppm) | 57.6 | 8.8 |
| model agreement (%) | 4.5 | 11.5 |
| correction ratios, early / late | 1.01 / 0.88 | 1.09 / 0.64 |
| whole bench (CPU s) | 786 | 772 |

The gain deck at tt, whose pfd ties en high, still passes, but the pump's curve through the gated drivers differs from the one through the inverters: offset 56.2 ps against 91.8, gain 1.027 against 1.001 of 32 units, and departure from the straight line 39.5 ps against 28.0 (204 and 154 CPU s).

## Attempt 1: enable in the reset gate

The nand2 of the reset path was replaced by the kit's `sky130_fd_sc_hd__a21boi_1` with en on its inverted input, so reset_b = NOT(q_up AND q_dn) AND en and both flops were held cleared while en was low. The pfd deck passed its drain checks at every corner, with a pulse 3 to 4% longer than with the nand2 (451.9, 633.9 and 341.9 ps at tt, ss and ff). In the clean-clone CI run of 4d935fa the integer bench's pll_core operating point then failed gmin and source stepping at ss, and ngspice stopped on an out-of-range power in the bias block's resistor expression. The enable was taken out again.

## Cause of the failed operating point

The smallest deck that shows the failure is the integer bench's own `core_state` deck, which solves pll_core with its presets held through 1 ohm and follows it from 27 C to the ss corner's 125 C in 7 K steps. It was run alone at ss, with the bench's `.spiceinit`, once with each gate. The nand2 solved all 15 points in 65 CPU s. The a21boi solved 27 and 34 C by true gmin stepping and failed every kind of stepping at 41 C, and its transient operating point then blew up in the bias ladder.

No pfd node is left undetermined by the a21boi. With en tied high and the flops' presets held, its output sits at the supply like the nand2's. The nodes that move are in the divider, whose clock is still in this deck. In the nand2 deck the state of the divider's cell 3 flips between points (q3 at 0 V at 27 C, 1.71 V at 34 C and 0 V from 41 C on), and two dynamic nodes held only by leakage (cell 0's xm and the retime latch's x) drift from 0.82 and 0.90 V at 27 C to 1.53 and 1.60 V at 55 C. The 41 C point needs true gmin stepping with either gate. The a21boi only changes Newton's path enough that this marginal point no longer converges. The lasting fix is a preset on the divider's cell states in the pll_core decks, which this work did not change.

## Attempt 2: reset gate held with the presets

The a21boi's output (both_b) and reset_b were held at the supply through 1 ohm along with the flops' presets, in the same `core_state` deck at ss. It failed gmin and source stepping at 41 C as attempt 1 did, as expected once the cause was in the divider, and was dropped.

## Attempt 3: enable at the output drivers

The enable was moved out of the reset path into the first gate of each output line, which is the fix above. With `nand2_1` ahead of up and dn the `core_state` deck solved all 15 points at ss in 73 CPU s, but the pulse came out 7 to 8% shorter (407.9, 565.7 and 310.7 ps at tt, ss and ff). The `nand2_2` brings the pull-down back to that of the `inv_1` it replaces, and the pulse to 4 to 6% under the pfd without enable.
