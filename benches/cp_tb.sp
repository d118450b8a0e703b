* cp_tb: UP and DN currents over the control window, with en low and after a supply ramp; the gain around the lock offset is in cp_gain_tb

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/bias.sp
.include spice/cp.sp

* supplies
Vbias vdd_bias 0 {vdd}
Vstatic vdd_static 0 {vdd}

* logic levels through 1 kohm
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Rlow low 0 1k

Xbias vdd_bias 0 vref_lo vref_hi nbias pcp ncp bias

* static pumps at codes 32 and 1, out held by a meter
Vout meter 0 0.85
Xup32 high low low high high low low low low low high pcp ncp up32 vdd_static 0 cp
Xdn32 low high high low high low low low low low high pcp ncp dn32 vdd_static 0 cp
Xoff high low high low low high high high high high high pcp ncp off vdd_static 0 cp
Xup1 high low low high high high low low low low low pcp ncp up1 vdd_static 0 cp
Vm_up32 meter up32 0
Vm_dn32 dn32 meter 0
Vm_off meter off 0
Vm_up1 meter up1 0

.control
set num_threads=1
let failures = 0

* UP and DN over the window
dc vout 0.5 1.2 0.01
let up32 = -i(vm_up32)
let dn32 = -i(vm_dn32)
let off = abs(i(vm_off))
let up1 = -i(vm_up1)
let mismatch32 = 200*(up32 - dn32)/(up32 + dn32)
meas dc mismatch32_max max mismatch32
meas dc mismatch32_min min mismatch32
meas dc icp32_mid find up32 at=0.85
meas dc dn32_mid find dn32 at=0.85
meas dc unit_mid find up1 at=0.85
meas dc off_max max off
if ( length(mismatch32_max) = 0 or length(mismatch32_min) = 0 )
  echo FAIL: no mismatch figures
  quit 1
end
if ( length(icp32_mid) = 0 or length(dn32_mid) = 0 or length(unit_mid) = 0 or length(off_max) = 0 )
  echo FAIL: no current figures
  quit 1
end
let mismatch_pct = max(abs(mismatch32_max), abs(mismatch32_min))
let icp32_ua = icp32_mid*1e6
let unit_ua = unit_mid*1e6
let off_na = off_max*1e9
print mismatch32_min mismatch32_max mismatch_pct icp32_ua unit_ua off_na
set up_static = "$&icp32_mid"
set dn_static = "$&dn32_mid"
if ( mismatch_pct > 2 )
  echo FAIL: UP and DN differ by more than 2% in the window
  let failures = failures + 1
end
* vforce holds vctrl whenever en is low, so a leak under 20 nA moves it by microvolts
if ( off_na > 20 )
  echo FAIL: pump conducts with en low
  let failures = failures + 1
end

* start-up after the supply ramp
* UP and DN pumps started by a supply ramp from 0 to vdd in 1 us, each behind its own bias as on the chip,
* so each pair of bias lines carries one pump's 17 pF; nbias carries the four regulator tails and its wire.
* They sit in a circuit of their own, which keeps the static pumps out of the transient and each
* circuit's netlist short (ngspice reads a long one in time that grows faster than its length).
* Time is counted from the ramp's start, so it bounds the wait from any reset release after that.
set static_failures = "$&failures"
setcs header = "$SIGNOFF_HEADER"
circbyline * cp_tb pumps from a supply ramp
circbyline .include $header
circbyline .include spice/bias.sp
circbyline .include spice/cp.sp
circbyline Rlow low 0 1k
circbyline Vout meter 0 0.85
circbyline Vramp vdd_ramp 0 pwl(0 0 1u {vdd})
circbyline Rramp_high vdd_ramp high_ramp 1k
circbyline Xbias_up vdd_ramp 0 lo_up hi_up nbias_up pcp_up ncp_up bias
circbyline Xbias_dn vdd_ramp 0 lo_dn hi_dn nbias_dn pcp_dn ncp_dn bias
circbyline Cnbias_up nbias_up 0 160f
circbyline Cnbias_dn nbias_dn 0 160f
circbyline Xup_ramp high_ramp low low high_ramp high_ramp low low low low low high_ramp pcp_up ncp_up up_ramp vdd_ramp 0 cp
circbyline Xdn_ramp low high_ramp high_ramp low high_ramp low low low low low high_ramp pcp_dn ncp_dn dn_ramp vdd_ramp 0 cp
circbyline Vm_up_ramp meter up_ramp 0
circbyline Vm_dn_ramp dn_ramp meter 0
circbyline .end
tran 20n 40u
let failures = $static_failures
meas tran up_ramp_end avg i(vm_up_ramp) from=35u to=40u
meas tran dn_ramp_end avg i(vm_dn_ramp) from=35u to=40u
if ( length(up_ramp_end) = 0 or length(dn_ramp_end) = 0 )
  echo FAIL: no settled start-up currents
  quit 1
end
let up_error = abs(i(vm_up_ramp)/up_ramp_end - 1)
let dn_error = abs(i(vm_dn_ramp)/dn_ramp_end - 1)
meas tran up_settle when up_error=0.01 cross=last
meas tran dn_settle when dn_error=0.01 cross=last
if ( length(up_settle) = 0 or length(dn_settle) = 0 )
  echo FAIL: no start-up time
  quit 1
end
let pump_start_up_us = up_settle*1e6
let pump_start_dn_us = dn_settle*1e6
let pump_start_us = max(pump_start_up_us, pump_start_dn_us)
let up_end_error_pct = 100*(-up_ramp_end/$up_static - 1)
let dn_end_error_pct = 100*(-dn_ramp_end/$dn_static - 1)
print pump_start_up_us pump_start_dn_us pump_start_us up_end_error_pct dn_end_error_pct
if ( pump_start_us > 30 )
  echo FAIL: UP or DN not within 1% of its end value 10 us before the run ends
  let failures = failures + 1
end
if ( abs(up_end_error_pct) > 0.5 or abs(dn_end_error_pct) > 0.5 )
  echo FAIL: the ramped pumps end away from the static pumps' currents
  let failures = failures + 1
end

if ( failures > 0 )
  quit 1
end
echo cp_tb passed
quit 0
.endc

.end
