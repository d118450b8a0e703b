* outbuf_tb: delay, duty, duty range, supply current and input load of one output buffer at 800 and 400 MHz

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/outbuf.sp
.include spice/tspc23.sp
.include spice/retime.sp

.param freq=800e6 vcore=1.2 cnode=40f

* supplies
* The buffer has a supply of its own so that its current excludes the clkbuf_16 and the divider.
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vcore vcore 0 {vcore}

* ring node stand-in
* An inverter on a fixed virtual supply, loaded like a ring node, gives the ring's swing and slow edges
* at an exact frequency. vcore and cnode scale its swing and edges with the frequency.
Vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {0.5/freq-200p} {1/freq})
Rclk clk_src clk_drive 50
XMring_n node clk_drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMring_p node clk_drive vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cnode node 0 {cnode}
Vsense node in dc 0 ac 1
Cw_in in 0 3f $ 30 um from the ring to the buffer

* regulator stand-in, a held vadj of 0.9 V, then 0.5 and 1.3 V for 64 cycles each
* The first 128 cycles let the coupling capacitor recharge from the operating point (20 ns time constant).
Vadj_src adj_src 0 pwl(0 0.9 {128/freq} 0.9 {128.2/freq} 0.5 {192/freq} 0.5 {192.2/freq} 1.3)
Radj adj_src vadj 10k
Cadj vadj 0 1p

Xbuf in out tap vadj vdd 0 outbuf

* loads
Xsink out 0 0 vload vload sink_out sky130_fd_sc_hd__clkbuf_16
Cout out 0 50f
Csink sink_out 0 20f
* The tap drives what the divider hangs on its clock: the first 2/3 cell, the divider's output register
* and retime. The rest of the divider only slows the run, so it is left out.
Cw_tap tap 0 5f $ 50 um to the divider
Xcell tap cell_out 0 cell_mod 0 vload vload 0 tspc23
Xregister cell_mod tap divided vload 0 retime
Xretime divided tap feedback vload 0 retime

.control
set num_threads=1
save v(in) v(out) v(tap) v(vdd) v(vadj) i(Vdd) i(Vsense)

foreach f 800e6 400e6
  if ( $f < 500e6 )
    alterparam freq=400e6
    alterparam vcore=1.0
    alterparam cnode=80f
    reset
  end
  let stop = 256/$f
  * 50 steps a cycle moved the delays by at most 3 ps and the duties by at most 0.23% against 100
  let step_max = 0.02/$f
  tran 5p $&stop 0 $&step_max
  let period = 1/$f
  let vmid = 0.5*v(vdd)[0]
  let failures = 0

  * input swing over the last 20 cycles at vadj = 0.9 V
  let t_start = 108*period
  let t_stop = 128*period
  meas tran in_max max v(in) from=$&t_start to=$&t_stop
  meas tran in_min min v(in) from=$&t_start to=$&t_stop
  if ( length(in_max) > 0 and length(in_min) > 0 )
  else
    echo FAIL: no input swing at $f
    quit 1
  end
  let in_mid = 0.5*(in_max + in_min)
  let in_pp = in_max - in_min

  * delay from the ring node to the output, rising edges
  meas tran t_in when v(in)=$&in_mid rise=1 td=$&t_start
  meas tran t_out when v(out)=$&vmid rise=1 td=$&t_in
  if ( length(t_in) > 0 and length(t_out) > 0 )
  else
    echo FAIL: no output edge at $f
    quit 1
  end
  let delay_ps = 1e12*(t_out - t_in)

  * tap edge against the output edge
  let t_before = t_out - 0.5*period
  meas tran t_tap when v(tap)=$&vmid rise=1 td=$&t_before
  if ( length(t_tap) > 0 )
  else
    echo FAIL: no tap edge at $f
    quit 1
  end
  let tap_lag_ps = 1e12*(t_tap - t_out)

  * duty of one settled cycle at each vadj, from the output and the tap
  let t_low_start = 172*period
  let t_high_start = 236*period
  meas tran out_rise when v(out)=$&vmid rise=1 td=$&t_start
  meas tran out_fall when v(out)=$&vmid fall=1 td=$&out_rise
  meas tran out_next when v(out)=$&vmid rise=1 td=$&out_fall
  meas tran tap_rise when v(tap)=$&vmid rise=1 td=$&t_start
  meas tran tap_fall when v(tap)=$&vmid fall=1 td=$&tap_rise
  meas tran tap_next when v(tap)=$&vmid rise=1 td=$&tap_fall
  meas tran low_rise when v(out)=$&vmid rise=1 td=$&t_low_start
  meas tran low_fall when v(out)=$&vmid fall=1 td=$&low_rise
  meas tran low_next when v(out)=$&vmid rise=1 td=$&low_fall
  meas tran high_rise when v(out)=$&vmid rise=1 td=$&t_high_start
  meas tran high_fall when v(out)=$&vmid fall=1 td=$&high_rise
  meas tran high_next when v(out)=$&vmid rise=1 td=$&high_fall
  if ( length(out_next) > 0 and length(tap_next) > 0 and length(low_next) > 0 and length(high_next) > 0 )
  else
    echo FAIL: no duty at $f
    quit 1
  end
  let duty_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
  let tap_duty_pct = 100*(tap_fall - tap_rise)/(tap_next - tap_rise)
  let duty_vadj_low_pct = 100*(low_fall - low_rise)/(low_next - low_rise)
  let duty_vadj_high_pct = 100*(high_fall - high_rise)/(high_next - high_rise)

  * supply current of the buffer driving its load
  meas tran i_vdd avg i(Vdd) from=$&t_start to=$&t_stop
  if ( length(i_vdd) > 0 )
  else
    echo FAIL: no supply current at $f
    quit 1
  end
  let current_ua = -1e6*i_vdd
  let power_uw = -1e6*i_vdd*v(vdd)[0]

  * input charge per volt of swing, the large-signal load on the ring node
  let charge = integ(i(Vsense))
  meas tran q_max max charge from=$&t_start to=$&t_stop
  meas tran q_min min charge from=$&t_start to=$&t_stop
  if ( length(q_max) > 0 and length(q_min) > 0 )
  else
    echo FAIL: no input charge at $f
    quit 1
  end
  let input_cap_ff = 1e15*(q_max - q_min)/in_pp

  echo results at $f Hz
  print in_pp delay_ps tap_lag_ps duty_pct tap_duty_pct duty_vadj_low_pct duty_vadj_high_pct current_ua power_uw input_cap_ff

  * checks
  if ( duty_vadj_low_pct < 45 and duty_vadj_high_pct > 55 )
  else
    echo FAIL: vadj cannot move the duty 5% either way at $f
    let failures = failures + 1
  end
  if ( delay_ps > 0 and delay_ps < 0.5e12*period )
  else
    echo FAIL: delay outside half a period at $f
    let failures = failures + 1
  end
  if ( tap_duty_pct > 35 and tap_duty_pct < 65 )
  else
    echo FAIL: tap duty out of range at $f
    let failures = failures + 1
  end
  if ( failures = 0 )
  else
    quit 1
  end
end

* small-signal input load at the trip point
ac lin 1 800e6 800e6
let small_signal_cap_ff = 1e15*imag(i(Vsense)/v(in))/(2*pi*frequency)
print small_signal_cap_ff

echo outbuf_tb passed
quit 0
.endc

.end
