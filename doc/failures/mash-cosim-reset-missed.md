# mash111 under d_cosim stayed unknown until the first clock

In the first run of `benches/cosim/mash_cosim_tb.sp` the ratio lines sat at 0 V from time zero until the first rising edge of fb_clk, although rst_n was held low. The shim that connects Icarus to d_cosim writes 0 to every input when the simulation starts, before the `always_ff` blocks wait on `negedge rst_n`, so that edge is lost and the modulator's flops stay unknown. The reset only took effect at the first clock edge, when the flop evaluated `!rst_n`. In a loop released before its first feedback edge the divider would have loaded 0. The bench top `mash_cosim_top` now holds its own reset input high for the first 10 ps and then passes rst_n through, so the reset edge arrives after the processes have started. The ratio lines now show the reset value about 0.5 ns after time zero.
