# mmd: odd ratios counted one too many at ss, -40 C, 1.71 V

At the slow and cold crossing (ss models, -40 C, 1.71 V) `benches/mmd_tb.sp` divided by 6 at ratio 5, while 16 and 20 were right. Ratio 5 still divided correctly there at 400 and 600 MHz, and at 800 MHz every ratio was right at tt, ss (125 C) and ff (-40 C).

The cause is the one-period path of the chain. At a rising clk edge cell 0's output rises after about 520 ps, and cell 1's mod_out falls about 430 ps after that, so mod_out is still high when cell 0 samples it again one 1.25 ns period later. Cell 0 then swallows in both of its periods, which shows only when its program bit is set. The count test at ratio 8 cannot see it, because that bit is clear.

We took out from the stage-3 node of the output state directly, without its two buffer inverters, and widened that stage and its evaluate stack to drive the next cell's clock. Ratio 5 at 800 MHz then divides correctly at this crossing, and at ss (125 C) it now holds at 1.0 GHz, where it gave 6 before.

The one-period path was later taken out of the chain altogether (mmd-odd-ratio-limit.md), and the output buffers came back.
