# mmd: wrong intervals when the ratio crossed 7/8 or 15/16

The first chain fed r[4:0] straight to the cells and let a cell outside the active range keep toggling. A cycle model of that chain, run through modulator-like sequences around Nint 8, 12 and 15, miscounted about a fifth of the intervals. A step from 15 to 16, for instance, gave an interval of 8. Only sequences that never crossed a range boundary were clean.

Two causes were found. A cell that joined the chain resumed from whatever state it had reached while idle, and a change of the extension took effect at once, halfway through an interval whose swallows had already been counted for the old chain length. A third problem was timing. The last cell reads its program bit eight clk cycles before its interval starts, which a modulator settling a few ns after fb_clk cannot meet when the interval before is 9 clk cycles or shorter.

The fix has three parts. The ratio is captured in a register on the rising edge of out, the cell enables are taken from that register one divider cycle later, and a cell outside the range parks in the state it would hold just after its own swallow decision (out low, mod_out high, its program bit loaded). The same model then counted every interval of every MASH window from Nint 8 to 16 correctly, and the transistor sequence in `benches/divider.py` gives no ratio errors at tt, ss and ff.
