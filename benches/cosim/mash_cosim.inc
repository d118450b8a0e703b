* mash_cosim: mash111 in Icarus through d_cosim, with kit buffers on the ratio lines

.subckt mash_cosim fb_clk rst_n r0 r1 r2 r3 r4 vdd vss

* analog to digital
Afb_clk [fb_clk rst_n] [d_fb_clk d_rst_n] mash_sense
.model mash_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* modulator
* The deck builds the binary first. If Icarus cannot open it, ngspice carries on with every output at 0.
* The delay is the clock-to-output time of the ratio register, since XSPICE would otherwise add 1 ns.
Amash [d_fb_clk d_rst_n] [d_r0 d_r1 d_r2 d_r3 d_r4] mash_icarus
.model mash_icarus d_cosim simulation="ivlng" sim_args=["build/cosim/mash_cosim.vvp"] delay=300p

* digital to analog
* The bridge drives against node 0, so vss must be the deck's ground.
Aratio [d_r0 d_r1 d_r2 d_r3 d_r4] [ratio0 ratio1 ratio2 ratio3 ratio4] mash_drive
.model mash_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)

* ratio line drivers
* The deck includes sky130_fd_sc_hd.spice once.
Xbuf0 ratio0 vss vss vdd vdd r0 sky130_fd_sc_hd__buf_2
Xbuf1 ratio1 vss vss vdd vdd r1 sky130_fd_sc_hd__buf_2
Xbuf2 ratio2 vss vss vdd vdd r2 sky130_fd_sc_hd__buf_2
Xbuf3 ratio3 vss vss vdd vdd r3 sky130_fd_sc_hd__buf_2
Xbuf4 ratio4 vss vss vdd vdd r4 sky130_fd_sc_hd__buf_2

* wire loads from the logic to the divider
Cw_r0 r0 vss 10f   $ 100 um on met2
Cw_r1 r1 vss 10f   $ 100 um on met2
Cw_r2 r2 vss 10f   $ 100 um on met2
Cw_r3 r3 vss 10f   $ 100 um on met2
Cw_r4 r4 vss 10f   $ 100 um on met2

.ends mash_cosim
