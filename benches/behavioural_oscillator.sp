* behavioural_oscillator: oscillator and divider fitted to the block benches, for the settling run
* The loop bench fills in the tuning points of the chosen band, measured on transistors at the same corner.
.subckt behavioural_oscillator vctrl r0 r1 r2 r3 r4 fb vdd

* oscillator
Avco vctrl d_vco fitted_vco
.model fitted_vco d_osc(cntl_array=[${cntl}] freq_array=[${freq}]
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

* feedback output
Aout [d_fb] [fb] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
.ends behavioural_oscillator
