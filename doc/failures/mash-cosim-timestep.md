# Timestep too small at a clock edge in the d_cosim deck

The first version of `benches/cosim/mash_cosim_tb.sp` ran `tran 10p 900n` and stopped at 560 ns with "Timestep too small ... trouble with node vdd#branch". Every step of that run sat at the 10 ps maximum, and the bridge delays (10 ps in the adc_bridge, 300 ps in d_cosim) are whole multiples of it, so an XSPICE event fell a rounding error away from a timepoint and the next step came out near 1e-23 s. Moving the clock by 0.37 ns only moved the failure to a later edge, and neither `minbreak` nor Gear integration helped. The same deck ran to the end with a 7 ps adc_bridge delay, with a 307 ps d_cosim delay, with a 13 ps maximum step, and with `tran` steps of 20, 25, 50 and 100 ps. The deck now uses `tran 50p 900n` (4 s), and the behavioural loop leaves its step to the truncation error and the events, under a 1 ns ceiling.
