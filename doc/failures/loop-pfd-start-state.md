# loop: the first reference edge paired with the wrong feedback edge

The first settling run started with fb_clk 2 ns late, yet vctrl fell by 80 mV in the first 200 ns and the phase error grew through a whole reference half period before the loop recovered and locked at 3.3 us. The operating point had left the pfd's DN flop set, because fb_clk sits high at time zero. The first reference edge only cleared it, and each later feedback edge then paired with the following reference edge, so the pump saw fb_clk 18 ns early and drove DN for most of every cycle. The loop decks now start both flops cleared with `.ic` on the slave latch of each kit flop. The sequencer, which is not built yet, must release the loop from a cleared pfd in the same way.
