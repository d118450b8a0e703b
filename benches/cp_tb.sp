* cp_tb: UP and DN currents over the control window, en, and the pump behind the pfd into the filter

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/bias.sp
.include spice/pfd.sp
.include spice/cp.sp
.include spice/lpf.sp

.param period=20n lag=2n

* supplies
Vbias vdd_bias 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vpump vdd_pump 0 {vdd}
Vstatic vdd_static 0 {vdd}

* logic levels through 1 kohm
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Rlow low 0 1k

Xbias vdd_bias 0 vref_lo vref_hi nbias pcp ncp bias

* static pumps at code 32, out held by a meter
Vout meter 0 0.85
Xup32 high low low high high low low low low low high pcp ncp up32 vdd_static 0 cp
Xdn32 low high high low high low low low low low high pcp ncp dn32 vdd_static 0 cp
Xoff high low high low low high high high high high high pcp ncp off vdd_static 0 cp
Vm_up32 meter up32 0
Vm_dn32 dn32 meter 0
Vm_off meter off 0

* clocks through 50 ohm with 200 ps edges
Vref ref_src 0 pulse(0 {vdd} 5n 200p 200p {period/2-200p} {period})
Vfb_same same_src 0 pulse(0 {vdd} 5n 200p 200p {period/2-200p} {period})
Vfb_late late_src 0 pulse(0 {vdd} {5n+lag} 200p 200p {period/2-200p} {period})
Rref ref_src ref 50
Rfb_same same_src fb_same 50
Rfb_late late_src fb_late 50

* pfd, pump at code 32 and filter, in phase and with fb 2 ns late
Xpfd_same ref fb_same up_s upb_s dn_s dnb_s vdd_pfd 0 pfd
Xcp_same up_s upb_s dn_s dnb_s high low low low low low high pcp ncp cp_same vdd_pump 0 cp
Vm_same cp_same lpf_same 0
Xlpf_same lpf_same vctrl_same 0 lpf
Xpfd_late ref fb_late up_l upb_l dn_l dnb_l vdd_pfd 0 pfd
Xcp_late up_l upb_l dn_l dnb_l high low low low low low high pcp ncp cp_late vdd_pump 0 cp
Vm_late cp_late lpf_late 0
Xlpf_late lpf_late vctrl_late 0 lpf
.ic v(cp_same)=0.85 v(lpf_same)=0.85 v(xlpf_same.mid)=0.85 v(vctrl_same)=0.85
+ v(cp_late)=0.85 v(lpf_late)=0.85 v(xlpf_late.mid)=0.85 v(vctrl_late)=0.85

.control
set num_threads=1
let failures = 0

* UP and DN over the window
dc vout 0.5 1.2 0.01
let up32 = -i(vm_up32)
let dn32 = -i(vm_dn32)
let off = abs(i(vm_off))
let mismatch32 = 200*(up32 - dn32)/(up32 + dn32)
meas dc mismatch32_max max mismatch32
meas dc mismatch32_min min mismatch32
meas dc icp32_mid find up32 at=0.85
meas dc off_max max off
if ( length(mismatch32_max) = 0 or length(mismatch32_min) = 0 )
  echo FAIL: no mismatch figures
  quit 1
end
if ( length(icp32_mid) = 0 or length(off_max) = 0 )
  echo FAIL: no current figures
  quit 1
end
let mismatch_pct = max(abs(mismatch32_max), abs(mismatch32_min))
let icp32_ua = icp32_mid*1e6
let off_na = off_max*1e9
print mismatch32_min mismatch32_max mismatch_pct icp32_ua off_na
set icp32 = "$&icp32_mid"
if ( mismatch_pct > 2 )
  echo FAIL: UP and DN differ by more than 2% in the window
  let failures = failures + 1
end
* vforce holds vctrl whenever en is low, so a leak under 20 nA moves it by microvolts
if ( off_na > 20 )
  echo FAIL: pump conducts with en low
  let failures = failures + 1
end

* pump behind the pfd
tran 20p 125n
meas tran charge_same integ i(vm_same) from=45n to=125n
meas tran charge_late integ i(vm_late) from=45n to=125n
meas tran current_pfd avg i(vpfd) from=45n to=125n
meas tran current_pump avg i(vpump) from=45n to=125n
meas tran current_bias avg i(vbias) from=45n to=125n
if ( length(charge_same) = 0 or length(charge_late) = 0 )
  echo FAIL: no charge figures
  quit 1
end
if ( length(current_pfd) = 0 or length(current_pump) = 0 or length(current_bias) = 0 )
  echo FAIL: no supply currents
  quit 1
end
let charge_same_fc = charge_same*1e15/4
let charge_late_fc = charge_late*1e15/4
let offset_ps = 1e12*charge_same/4/$icp32
let gain_ratio = (charge_late - charge_same)/4/($icp32*2n)
let power_uw = -1e6*v(vdd_pump)[0]*(current_pfd + current_pump + current_bias)
print charge_same_fc charge_late_fc offset_ps gain_ratio power_uw
if ( gain_ratio < 0.7 or gain_ratio > 1.4 )
  echo FAIL: extra charge for a 2 ns lag is outside 0.7 to 1.4 of Icp times 2 ns
  let failures = failures + 1
end

if ( failures > 0 )
  quit 1
end
echo cp_tb passed
quit 0
.endc

.end
