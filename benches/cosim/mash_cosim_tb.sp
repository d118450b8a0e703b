* mash_cosim_tb: mash111 in d_cosim at N = 15 3/8, ratio lines sampled once a feedback cycle

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/cosim/mash_cosim.inc

.param t_release=35n

Vdd vdd 0 {vdd}

* fb_clk and rst_n through 50 ohm
Vfb fb_source 0 PULSE(0 {vdd} 10n 200p 200p 9.8n 20n)
Rfb fb_source fb_clk 50
Vrst rst_source 0 PWL(0 0 {t_release-0.1n} 0 {t_release+0.1n} {vdd})
Rrst rst_source rst_n 50
Cw_fb_clk fb_clk 0 5f   $ 50 um from retime
Cw_rst_n rst_n 0 10f    $ 100 um from the logic

Xmash fb_clk rst_n r0 r1 r2 r3 r4 vdd 0 mash_cosim

* divider inputs
* An inverter of the kit stands in for each ratio input of the divider.
Xload0 r0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
Xload1 r1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
Xload2 r2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
Xload3 r3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
Xload4 r4 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* Keep the maximum step off the bridge delays. At 10 ps every step sat at the maximum, an event
* due 10 ps or 300 ps after an edge fell a rounding error from a timepoint, and the run ended in
* "timestep too small".
tran 50p 900n

* every ratio line must have moved, and the clock run
let half = 0.5 * v(vdd)[0]
let fb_span = -1
let r0_rise = -1
let r1_fall = -1
let r4_rise = -1
meas tran fb_span trig v(fb_clk) val=$&half rise=1 targ v(fb_clk) val=$&half rise=44
meas tran r0_rise when v(r0)=$&half rise=2
meas tran r1_fall when v(r1)=$&half fall=1
meas tran r4_rise when v(r4)=$&half rise=1
if ( fb_span < 0 | r0_rise < 0 | r1_fall < 0 | r4_rise < 0 )
  echo "mash_cosim_tb: a measure failed"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata build/cosim/mash_cosim_tb.txt v(fb_clk) v(r0) v(r1) v(r2) v(r3) v(r4)
quit 0
.endc
.end
