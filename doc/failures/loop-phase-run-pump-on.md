# loop: the feedback phase was found with the pump running

The transistor cycles start in lock, so the bench first runs the same deck with the reference held low to find when the feedback edges come. That run had cp_en high. With no reference edge to reset it, the pfd left a pump output on after the first feedback edge, and the filter moved while the phase was being measured: at tt (band 32, icp_code 20, preset 0.840 V) vctrl went up to 0.845 V at 20 ns and down to 0.832 V at 40 ns. The feedback edges of that run therefore belonged to a different vctrl from the one the measured cycles started at, and the phase given to the reference edges was not the one the pfd saw.

The lock run itself had the same weakness. Its reference was laid on a grid of one reference period from the mean feedback phase, while the divider's first intervals after start-up are not a reference period (4 oscillator cycles, then 15 at the reset ratio). The first feedback edge could set DN long before the reference edge meant for it.

The free run now has cp_en low, and with the pump off vctrl moved 0.17 mV in 55 ns at ff. The lock run gives its first two reference edges exactly at the free run's first two feedback edges after the modulator's release, so the pfd is cleared with no phase error. The measured cycles start at the third edge, with fb_clk early by 2 ns for six cycles and then late by 2 ns for three. The first phase error of each part is printed, and the correction on the filter is compared with the pump current times the summed phase errors.
