# pfd: pulses with the pump disabled move vctrl

With cp_en low the pump's units have no source current, but the pfd still answered every ref and fb edge. Each UP or DN pulse connected a steering node, whose units' sources float, to the pump's output, so the filter charge moved with every reference cycle (vctrl -9 mV in 25 ns at tt). The logic holds cp_en low during calibration, after a failed calibration and at a hop, so vctrl had to be held through those.

## Fix

The pfd has an enable input, and pll_core drives it from cp_en. The nand2 of the reset path is replaced by the kit's `sky130_fd_sc_hd__a21boi_1` with en on its inverted input, so reset_b = NOT(q_up AND q_dn) AND en and both flops are held cleared while en is low. Its falling output goes through the same two series nmos of 0.65 um as the nand2, so the reset pulse keeps its width. When en rises, reset_b follows after the delay buffer, about 0.4 ns.

## Checked

pfd_tb has a third detector with its pump and filter. Its enable falls 3 ns before the first reference edge, with the pump's units still in their running state, stays low for three reference cycles with fb late by 1 ns, and rises again. The deck fails if UP or DN rises above 10% of the supply or vctrl moves by more than 0.5 mV while en is low, or if the first cycle after en rises does not pass 1 ns on UP.

| pfd_tb (make pfd at each corner, schematic) | tt | ss | ff |
|---|---|---|---|
| reset pulse, fb late / early, nand2 (ps) | 437.8 / 437.1 | 612.8 / 614.3 | 330.7 / 328.3 |
| reset pulse, fb late / early, a21boi (ps) | 451.9 / 454.0 | 633.9 / 638.4 | 341.9 / 340.6 |
| largest UP or DN with en low (V) | 0.000007 | 0.000008 | 0.000007 |
| vctrl change over three cycles with en low (mV) | 0.045 | 0.059 | 0.031 |
| first lag after en rises (ps) | 1003.8 | 1003.9 | 1004.0 |

A copy of the deck with the third detector's enable tied high, as the pfd was before, reads 1.88 V pulses and vctrl +2.77 mV at tt and fails both checks. The pulse is 3 to 4% longer than with the nand2 at every corner, and at ss it stays over the 500 ps of the plan (doc/failures/pfd-reset-spread.md).

## Withdrawn

In the clean-clone CI run of 4d935fa the integer bench, which solves pll_core's operating point with cp_en high and the pfd's flops held clear, failed dynamic gmin and source stepping at ss with this enable in place, and ngspice stopped on an out-of-range power in a model expression. The same bench with the old pfd (nand2 in the reset path) solved that operating point in 105 CPU s. There was no time left to find which node the new gate leaves undetermined, so the enable was taken out again and the drain stays listed (`cp_disabled_dn_drain`). The next try should hold the a21boi's output with the rest of the pfd's state, or add the enable as a separate gate after the nand2.
