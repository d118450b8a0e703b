# loop: the feedback phase was found with the pump running

The transistor cycles start in lock, so the bench first runs the same deck with the reference held low to find when the feedback edges come. That run had cp_en high. With no reference edge to reset it, the pfd left a pump output on after the first feedback edge, and the filter moved while the phase was being measured: at tt (band 32, icp_code 20, preset 0.840 V) vctrl went up to 0.845 V at 20 ns and down to 0.832 V at 40 ns. The feedback edges of that run therefore belonged to a different vctrl from the one the measured cycles started at, and the phase given to the reference edges was not the one the pfd saw.

The lock run itself had the same weakness. Its reference was laid on a grid of one reference period from the mean feedback phase, while the divider's first intervals after start-up are not a reference period (4 oscillator cycles, then 15 at the reset ratio). The first feedback edge could set DN long before the reference edge meant for it.

The free run now has cp_en low, and with the pump off vctrl moved 0.17 mV in 55 ns at ff. The lock run gives its first two reference edges exactly at the free run's first two feedback edges after the modulator's release, so the pfd is cleared with no phase error. The measured cycles start at the third edge, with fb_clk early by 2 ns for six cycles and then late by 2 ns for three. The first phase error of each part is printed, and the correction on the filter is compared with the pump current times the summed phase errors.

The free run and the transistor cycles were two runs of the same deck, so the free part was simulated twice, about 190 CPU seconds a corner. They are now one run: ngspice pauses it at the second fb_clk edge after the modulator's release, with the pump off and the reference low, and the control block plans from there. The ring's period over its last four cycles, times the modulator's reset ratio that the next interval counts, predicts the next fb_clk edge. A clearing reference edge 1 ns after the pause resets the pfd while the pump is still off, the pump is enabled 3 ns after the pause, a second clearing edge meets the predicted edge, and the early and late reference edges follow at the reference period. The bench fails if the run did not pause at that edge, or if the next edge came more than 250 ps from its prediction, and it prints the miss (2 ps at tt).

Two first tries failed. The ring period over eight cycles reached back before the ring had started (its first edge comes near 3.6 ns, the pause near 12.9 ns at tt), so the measurement failed and the bench stopped there. With only the clearing edge after the pause, the pump's first pulses from rest fell inside the early cycles, and the early correction ratio at tt fell from 0.78 to 0.61 (doc/failures/loop-early-correction-low.md); the second clearing edge with the pump on takes those pulses before the measured cycles, as the two clearing edges of the earlier lock run did.
