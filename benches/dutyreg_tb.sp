* dutyreg_tb: output buffer and duty regulator in closed loop from a skewed start, at 800 and 400 MHz

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/bias.sp
.include spice/outbuf.sp
.include spice/dutyreg.sp
.include spice/tspc23.sp
.include spice/retime.sp

.param freq=800e6 vcore=1.2 cnode=40f kick=0

* supplies
Vdd vdd 0 {vdd}
Vreg vdd_reg 0 {vdd}
Vload vload 0 {vdd}
Vcore vcore 0 {vcore}

* ring node stand-in, as in outbuf_tb
Vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {0.5/freq-200p} {1/freq})
Rclk clk_src clk_drive 50
XMring_n node clk_drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMring_p node clk_drive vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cnode node 0 {cnode}
Cw_in node 0 3f $ 30 um from the ring to the buffer

* bias and regulated buffer
Xbias vload 0 vref_lo vref_hi nbias pcp ncp bias
Cw_nbias nbias 0 20f $ 200 um to the regulators
Xbuf node out tap vadj vdd 0 outbuf
Xreg out vadj nbias vdd_reg 0 dutyreg

* loads, as in outbuf_tb
Xsink out 0 0 vload vload sink_out sky130_fd_sc_hd__clkbuf_16
Cout out 0 50f
Csink sink_out 0 20f
Cw_tap tap 0 5f $ 50 um to the divider
Xcell tap cell_out 0 cell_mod 0 vload vload 0 tspc23
Xregister cell_mod tap divided vload 0 retime
Xretime divided tap feedback vload 0 retime

* skewed start
* vadj is held at 0.3 V for the operating point, which also breaks the regulator's DC loop through the
* static buffer chain that otherwise defeats the solver. The 400 MHz run then adds a 10 ns charge kick
* that throws vadj near its high rail. A high .ic fails the operating point, and ngspice then drops it.
.ic v(vadj)=0.3
Ikick 0 vadj pwl(0 0 1n {kick} 10n {kick} 11n 0)

* the step ceiling sets the time points, so truncation control only cut and rejected steps at the edges
.options trtol=50
.control
set num_threads=1
save v(out) v(vdd) v(vadj) i(Vdd) i(Vreg)

* 800 MHz from a low vadj, then 400 MHz from a high one
foreach f 800e6 400e6
  if ( $f < 500e6 )
    alterparam freq=400e6
    alterparam vcore=1.0
    alterparam cnode=80f
    alterparam kick=150u
    reset
  end
  let step_max = 0.025/$f
  tran 5p 1.2u 0 $&step_max
  let period = 1/$f
  let vmid = 0.5*v(vdd)[0]
  let failures = 0

  * duty of the cycle that starts after 1 us
  meas tran out_rise when v(out)=$&vmid rise=1 td=1u
  meas tran out_fall when v(out)=$&vmid fall=1 td=$&out_rise
  meas tran out_next when v(out)=$&vmid rise=1 td=$&out_fall
  if ( length(out_next) > 0 )
  else
    echo FAIL: no output cycle after 1 us at $f
    quit 1
  end
  let duty_1us_pct = 100*(out_fall - out_rise)/(out_next - out_rise)

  * settling time, the end of the last 16-cycle window whose mean output is more than 1% of vdd from vdd/2
  * The mean voltage is what the regulator holds, and it integrates accurately on a coarse time step,
  * whereas a thresholded copy of the output picks up errors of a step at every edge.
  let window = 16*period
  let windows = floor(1.2u/window)
  let settle_ns = 0
  let k = 0
  while k < windows
    let w_start = k*window
    let w_stop = w_start + window
    unlet window_mean
    meas tran window_mean avg v(out) from=$&w_start to=$&w_stop
    if ( length(window_mean) > 0 )
    else
      echo FAIL: no mean output in a window at $f
      quit 1
    end
    if ( abs(100*window_mean/v(vdd)[0] - 50) > 1 )
      let settle_ns = 1e9*w_stop
    end
    let k = k + 1
  end

  * vadj at the end and the regulator's supply current
  meas tran vadj_early find v(vadj) at=12n
  meas tran vadj_end find v(vadj) at=1.19u
  meas tran i_reg avg i(Vreg) from=1u to=1.2u
  if ( length(vadj_end) > 0 and length(i_reg) > 0 and length(vadj_early) > 0 )
  else
    echo FAIL: no vadj or regulator current at $f
    quit 1
  end
  let regulator_ua = -1e6*i_reg

  echo results at $f Hz
  print vadj_early vadj_end duty_1us_pct settle_ns regulator_ua

  * checks
  if ( abs(duty_1us_pct - 50) < 3 )
  else
    echo FAIL: duty more than 3% from 50% at 1 us at $f
    let failures = failures + 1
  end
  if ( settle_ns < 1000 )
  else
    echo FAIL: duty not settled within 1 us at $f
    let failures = failures + 1
  end
  if ( failures = 0 )
  else
    quit 1
  end
end

echo dutyreg_tb passed
quit 0
.endc

.end
