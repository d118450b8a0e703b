* behavioural_loop: development loop at N = 15 3/8 around mash111 in d_cosim, ideal PFD, pump, VCO and divider

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/cosim/mash_cosim.inc

* loop, first cut
.param fref=50e6 n_integer=15 n_fraction=0.375
.param flock={fref*(n_integer+n_fraction)} kvco_rel=0.55 vlock=0.85
.param icp=12u r1=16k c1=50p c2=2p r3=16k c3=0.8p

* start: vctrl at lock, the first feedback edge late on the reference by t_lead
.param preset=6 t_lead=2n t_release=3n
.param t_fb_first={(preset-0.5)/flock}
.param ref_phase={(0.5-(t_fb_first-t_lead)*fref)*360}

Vdd vdd 0 {vdd}

* reference
Vref_ctrl ref_ctrl 0 0
Aref ref_ctrl d_ref ref_osc
.model ref_osc d_osc(cntl_array=[0 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase={ref_phase} rise_delay=1p fall_delay=1p)

* phase detector
* Both flops are cleared 100 ps after the later edge, which keeps the pump out of a dead zone.
Ahigh d_high pfd_high
.model pfd_high d_pullup
Aup d_high d_ref null d_clear d_up null pfd_flop
Adn d_high d_fb null d_clear d_dn null pfd_flop
Aclear [d_up d_dn] d_clear pfd_and
.model pfd_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model pfd_and d_and(rise_delay=100p fall_delay=10p)

* pump
Apump [d_up d_dn] [up dn] pump_bridge
.model pump_bridge dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=10p t_fall=10p)
Bpump 0 cp_out I={icp}*(v(up)-v(dn))

* filter
C2 cp_out 0 {c2}
R1 cp_out c1_top {r1}
C1 c1_top 0 {c1}
R3 cp_out vctrl {r3}
C3 vctrl 0 {c3}

* oscillator
Avco vctrl d_vco vco
.model vco d_osc(cntl_array=[0.5 1.2] freq_array=[{flock*(1+kvco_rel*(0.5-vlock))} {flock*(1+kvco_rel*(1.2-vlock))}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* divider
* A 5-bit down counter on the oscillator's rising edges loads the ratio lines when it reaches 1.
* The output is high while the next count is 4 or more, so it rises at the load. Its flop starts
* high, so the preset count gives one rising edge, at oscillator edge `preset`.
Aratio [r0 r1 r2 r3 r4] [d_r0 d_r1 d_r2 d_r3 d_r4] divider_sense
.model divider_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

Az1 d_q0 d_z1 divider_not
Az2 [d_q0 d_q1] d_z2 divider_nor
Az3 [d_q0 d_q1 d_q2] d_z3 divider_nor
Az4 [d_q0 d_q1 d_q2 d_q3] d_z4 divider_nor
Aupper [d_q1 d_q2 d_q3 d_q4] d_upper_zero divider_nor
Aterminal [d_q0 d_upper_zero] d_load divider_and
Ahold d_load d_count divider_not

Adec1 [d_q1 d_z1] d_dec1 divider_xor
Adec2 [d_q2 d_z2] d_dec2 divider_xor
Adec3 [d_q3 d_z3] d_dec3 divider_xor
Adec4 [d_q4 d_z4] d_dec4 divider_xor

Aload0 [d_load d_r0] d_load0 divider_and
Aload1 [d_load d_r1] d_load1 divider_and
Aload2 [d_load d_r2] d_load2 divider_and
Aload3 [d_load d_r3] d_load3 divider_and
Aload4 [d_load d_r4] d_load4 divider_and
Acount0 [d_count d_z1] d_count0 divider_and
Acount1 [d_count d_dec1] d_count1 divider_and
Acount2 [d_count d_dec2] d_count2 divider_and
Acount3 [d_count d_dec3] d_count3 divider_and
Acount4 [d_count d_dec4] d_count4 divider_and
Anext0 [d_load0 d_count0] d_next0 divider_or
Anext1 [d_load1 d_count1] d_next1 divider_or
Anext2 [d_load2 d_count2] d_next2 divider_or
Anext3 [d_load3 d_count3] d_next3 divider_or
Anext4 [d_load4 d_count4] d_next4 divider_or

* preset count 6
Aq0 d_next0 d_vco null null d_q0 null divider_flop_low
Aq1 d_next1 d_vco null null d_q1 null divider_flop_high
Aq2 d_next2 d_vco null null d_q2 null divider_flop_high
Aq3 d_next3 d_vco null null d_q3 null divider_flop_low
Aq4 d_next4 d_vco null null d_q4 null divider_flop_low

Afb_next [d_next2 d_next3 d_next4] d_fb_next divider_or
Afb d_fb_next d_vco null null d_fb null divider_flop_high

.model divider_not d_inverter(rise_delay=5p fall_delay=5p)
.model divider_nor d_nor(rise_delay=5p fall_delay=5p)
.model divider_and d_and(rise_delay=5p fall_delay=5p)
.model divider_or d_or(rise_delay=5p fall_delay=5p)
.model divider_xor d_xor(rise_delay=5p fall_delay=5p)
.model divider_flop_low d_dff(clk_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model divider_flop_high d_dff(clk_delay=10p rise_delay=10p fall_delay=10p ic=1)

* feedback clock and observed nodes
Aanalog [d_fb d_ref d_vco] [fb_clk ref vco_clk] observe_bridge
.model observe_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
Cw_fb_clk fb_clk 0 5f   $ 50 um from retime to the pfd and the logic

* modulator
Vrst rst_source 0 PWL(0 0 {t_release} 0 {t_release+200p} {vdd})
Rrst rst_source rst_n 50
Cw_rst_n rst_n 0 10f    $ 100 um from the logic
Xmash fb_clk rst_n r0 r1 r2 r3 r4 vdd 0 mash_cosim

* divider inputs
Xload0 r0 0 0 vdd vdd n_r0 sky130_fd_sc_hd__inv_1
Xload1 r1 0 0 vdd vdd n_r1 sky130_fd_sc_hd__inv_1
Xload2 r2 0 0 vdd vdd n_r2 sky130_fd_sc_hd__inv_1
Xload3 r3 0 0 vdd vdd n_r3 sky130_fd_sc_hd__inv_1
Xload4 r4 0 0 vdd vdd n_r4 sky130_fd_sc_hd__inv_1

.ic v(cp_out)={vlock} v(c1_top)={vlock} v(vctrl)={vlock}

.control
set num_threads=1
save v(fb_clk) v(ref) v(vctrl) v(cp_out) v(vdd)

* The step is left to the truncation error and the digital events. A maximum step that pins every
* step and divides the bridge delays ends in "timestep too small".
tran 1n 12u 0 1n uic
rusage all

let half = 0.5 * v(vdd)[0]
let fb_count = -1
meas tran fb_count trig v(fb_clk) val=$&half rise=1 targ v(fb_clk) val=$&half rise=100
if ( fb_count < 0 )
  echo "behavioural_loop: the feedback clock did not run"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata build/dev/behavioural_loop.txt v(fb_clk) v(ref) v(vctrl) v(cp_out)
quit 0
.endc
.end
