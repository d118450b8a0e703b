# mmd: clocking each cell on the falling edge of the one before

The critical path of the chain is two flip-flop delays, from clk through cell 0 and through cell 1's mod_out back to cell 0, all within one clk period. Clocking cells 1 to 3 on the falling edge of the previous cell's output would give that path one to two more clk cycles, so we tried it in the cycle model.

Fixed ratios still divided correctly, but every sequence with ratio changes miscounted. With falling-edge clocking the swallow decisions spread over the last 15 clk cycles of an interval instead of 8, so the last cell reads its program bit before a short interval even begins, and the ratio register can no longer be loaded between the two cascades.

We kept rising-edge clocking and shortened the one-period path instead (see mmd-slow-cold-odd-ratio.md). At ss the chain counts ratio 8 up to about 2.4 GHz, and odd ratios hold at 1.0 GHz.
