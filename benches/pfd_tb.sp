* pfd_tb: reset pulse and the sign of UP and DN with fb lagging, then leading, by 1 ns, and no pulse while en is low

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/pfd.sp
.include spice/cp.sp
.include spice/bias.sp
.include spice/lpf.sp

.param period=20n offset=1n

* supplies
Vpfd vdd_pfd 0 {vdd}
Vana vdd 0 {vdd}
Vcode code_src 0 {vdd}
Rcode code_src code 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

* clocks through 50 ohm with 200 ps edges
Vref ref_src 0 pulse(0 {vdd} 5n 200p 200p {period/2-200p} {period})
Vfb_late late_src 0 pulse(0 {vdd} {5n+offset} 200p 200p {period/2-200p} {period})
Vfb_early early_src 0 pulse(0 {vdd} {5n-offset} 200p 200p {period/2-200p} {period})
Rref ref_src ref 50
Rfb_late late_src fb_late 50
Rfb_early early_src fb_early 50

* a third detector on clocks of its own, whose enable falls 3 ns before the first reference edge and
* rises again after three reference cycles, so its pump's units start from their running state
Vref_off ref_off_src 0 pulse(0 {vdd} 5n 200p 200p {period/2-200p} {period})
Vfb_off fb_off_src 0 pulse(0 {vdd} {5n+offset} 200p 200p {period/2-200p} {period})
Ven_off en_off_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 64n 0 64.2n {vdd})
Rref_off ref_off_src ref_off 50
Rfb_off fb_off_src fb_off 50
Ren_off en_off_src en_off 1k

* detectors, each loaded by a pump and filter
Xbias vdd 0 vref_lo vref_hi nbias pcp ncp bias
Xpfd_late ref fb_late en up_l upb_l dn_l dnb_l vdd_pfd 0 pfd
Xcp_late up_l upb_l dn_l dnb_l code 0 0 0 0 0 code pcp ncp cp_late vdd 0 cp
Xlpf_late cp_late vctrl_late 0 lpf
Xpfd_early ref fb_early en up_e upb_e dn_e dnb_e vdd_pfd 0 pfd
Xcp_early up_e upb_e dn_e dnb_e code 0 0 0 0 0 code pcp ncp cp_early vdd 0 cp
Xlpf_early cp_early vctrl_early 0 lpf
Xpfd_off ref_off fb_off en_off up_o upb_o dn_o dnb_o vdd_pfd 0 pfd
Xcp_off up_o upb_o dn_o dnb_o en_off 0 0 0 0 0 code pcp ncp cp_off vdd 0 cp
Xlpf_off cp_off vctrl_off 0 lpf
.ic v(cp_late)=0.85 v(xlpf_late.mid)=0.85 v(vctrl_late)=0.85 v(cp_early)=0.85 v(xlpf_early.mid)=0.85 v(vctrl_early)=0.85
+ v(cp_off)=0.85 v(xlpf_off.mid)=0.85 v(vctrl_off)=0.85

.control
set num_threads=1
let failures = 0

* The run ends 3 ns after the first UP pulse with en high (it falls near 67 ns). A 20 ps step moved no
* edge figure by more than 1.6 ps against a 10 ps step, and the supply current by 0.2%.
tran 20p 70n 0 20p

* pulse widths in the third reference cycle
let half = 0.5*v(vdd_pfd)[0]
meas tran up_late trig v(up_l) val=$&half rise=3 targ v(up_l) val=$&half fall=3
meas tran dn_late trig v(dn_l) val=$&half rise=3 targ v(dn_l) val=$&half fall=3
meas tran up_early trig v(up_e) val=$&half rise=3 targ v(up_e) val=$&half fall=3
meas tran dn_early trig v(dn_e) val=$&half rise=3 targ v(dn_e) val=$&half fall=3
meas tran upb_late trig v(upb_l) val=$&half fall=3 targ v(upb_l) val=$&half rise=3
meas tran pfd_current avg i(vpfd) from=20n to=60n
if ( length(up_late) = 0 or length(dn_late) = 0 or length(up_early) = 0 or length(dn_early) = 0 )
  echo FAIL: a pulse width is missing
  quit 1
end
if ( length(upb_late) = 0 or length(pfd_current) = 0 )
  echo FAIL: upb width or supply current missing
  quit 1
end

let reset_late_ps = dn_late*1e12
let reset_early_ps = up_early*1e12
let lag_ps = (up_late - dn_late)*1e12
let lead_ps = (dn_early - up_early)*1e12
let upb_skew_ps = (upb_late - up_late)*1e12
let pfd_power_uw = -1e6*pfd_current*v(vdd_pfd)[0]
print reset_late_ps reset_early_ps lag_ps lead_ps upb_skew_ps pfd_power_uw

* fb late must widen UP only, fb early DN only
if ( lag_ps < 900 or lag_ps > 1100 or lead_ps < 900 or lead_ps > 1100 )
  echo FAIL: phase error not passed as 1 ns on the right output
  let failures = failures + 1
end
if ( reset_late_ps < 300 or reset_late_ps > 500 or reset_early_ps < 300 or reset_early_ps > 500 )
  echo FAIL: reset pulse outside 300 to 500 ps
  let failures = failures + 1
end

* enable low: no pulse on either side and vctrl held over three reference cycles, then UP by 1 ns once en is high
meas tran up_off_max max v(up_o) from=4n to=63n
meas tran dn_off_max max v(dn_o) from=4n to=63n
meas tran vctrl_off_start find v(vctrl_off) at=4n
meas tran vctrl_off_end find v(vctrl_off) at=63n
meas tran up_on trig v(up_o) val=$&half rise=1 targ v(up_o) val=$&half fall=1
meas tran dn_on trig v(dn_o) val=$&half rise=1 targ v(dn_o) val=$&half fall=1
if ( length(up_off_max) = 0 or length(dn_off_max) = 0 or length(vctrl_off_start) = 0 or length(vctrl_off_end) = 0 )
  echo FAIL: a figure with en low is missing
  quit 1
end
if ( length(up_on) = 0 or length(dn_on) = 0 )
  echo FAIL: no pulse once en is high
  quit 1
end
let disabled_pulse_v = max(up_off_max, dn_off_max)
let disabled_vctrl_mv = 1e3*(vctrl_off_end - vctrl_off_start)
let enabled_lag_ps = (up_on - dn_on)*1e12
print disabled_pulse_v disabled_vctrl_mv enabled_lag_ps
if ( disabled_pulse_v > 0.1*v(vdd_pfd)[0] )
  echo FAIL: UP or DN pulses while en is low
  let failures = failures + 1
end
* with the enable tied high, this detector moved vctrl by 2.8 mV at tt
if ( abs(disabled_vctrl_mv) > 0.5 )
  echo FAIL: vctrl moves by more than 0.5 mV while en is low
  let failures = failures + 1
end
if ( enabled_lag_ps < 900 or enabled_lag_ps > 1100 )
  echo FAIL: the first cycle after en rises does not pass 1 ns on UP
  let failures = failures + 1
end

if ( failures > 0 )
  quit 1
end
echo pfd_tb passed
quit 0
.endc

.end
