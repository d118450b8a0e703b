* pfd_tb: reset pulse and the sign of UP and DN with fb lagging, then leading, by 1 ns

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

* clocks through 50 ohm with 200 ps edges
Vref ref_src 0 pulse(0 {vdd} 5n 200p 200p {period/2-200p} {period})
Vfb_late late_src 0 pulse(0 {vdd} {5n+offset} 200p 200p {period/2-200p} {period})
Vfb_early early_src 0 pulse(0 {vdd} {5n-offset} 200p 200p {period/2-200p} {period})
Rref ref_src ref 50
Rfb_late late_src fb_late 50
Rfb_early early_src fb_early 50

* detectors, each loaded by a pump and filter
Xbias vdd 0 vref_lo vref_hi nbias pcp ncp bias
Xpfd_late ref fb_late up_l upb_l dn_l dnb_l vdd_pfd 0 pfd
Xcp_late up_l upb_l dn_l dnb_l code 0 0 0 0 0 code pcp ncp cp_late vdd 0 cp
Xlpf_late cp_late vctrl_late 0 lpf
Xpfd_early ref fb_early up_e upb_e dn_e dnb_e vdd_pfd 0 pfd
Xcp_early up_e upb_e dn_e dnb_e code 0 0 0 0 0 code pcp ncp cp_early vdd 0 cp
Xlpf_early cp_early vctrl_early 0 lpf
.ic v(cp_late)=0.85 v(xlpf_late.mid)=0.85 v(vctrl_late)=0.85 v(cp_early)=0.85 v(xlpf_early.mid)=0.85 v(vctrl_early)=0.85

.control
set num_threads=1
let failures = 0
tran 10p 70n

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

if ( failures > 0 )
  quit 1
end
echo pfd_tb passed
quit 0
.endc

.end
