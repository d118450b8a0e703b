# pll_ctrl clocks and port timing (ns)

# ref_clk, 50 MHz
create_clock -name ref_clk -period 20 [get_ports ref_clk]

# fb_clk is shortest in calibration: the ring at code 63 with vctrl at vref_hi, loaded by its four
# buffers, ran at 1991.0 MHz at ff (vco bench at each corner in the fresh-clone CI run of 42f74fb),
# counted at COUNT_RATIO 8. The search never counts a top above its chosen bands, so this bounds it.
set fb_period_calibration [expr {8.0 / 1991.0e-3}]

# In lock the ratio falls to 5: at 800 MHz, and at the v2i limit of the highest chosen band, where a
# railed vctrl leaves the ring (1123.4 MHz at tt, 1022.6 at ss, 1095.9 at ff in the same runs).
set fb_period_lock [expr {5.0 / 800e-3}]
set fb_period_limit [expr {5.0 / 1123.4e-3}]

set fb_period [expr {min($fb_period_calibration, $fb_period_lock, $fb_period_limit)}]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

# The divider loads r[4:0] one ring cycle before its next fb_clk edge, and the bits must be still 0.3 ns
# before that load (mmd deck), so ratio has N - 1 ring cycles less 0.3 ns after an fb_clk edge. The
# tightest case is ratio 5 at the v2i limit, 3.26 ns.
set ratio_window [expr {4.0 / 1123.4e-3 - 0.3}]
set_output_delay -clock fb_clk -max [expr {$fb_period - $ratio_window}] [get_ports {ratio[*]}]
set_output_delay -clock fb_clk -min 0 [get_ports {ratio[*]}]

# The clocks cross only through the word handshake and the Gray count, each behind two flops.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb_clk]

# rst_n is released through two flops in each domain
set_false_path -from [get_ports rst_n]

# register bus and the analog core's controls, a fifth of the reference period each way
set_input_delay -clock ref_clk 4 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_output_delay -clock ref_clk 4 [get_ports {reg_rdata[*] lock band_code[*] icp_code[*] cp_en force_lo force_hi}]
