* cp_gain_tb: the pump behind the pfd, its net charge per cycle against the lag of fb, and its gain around the lock offset
* The static pumps of cp_tb but one are left out, so the transient carries the pfd, the pump, one unit pump
* and their biases.

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/bias.sp
.include spice/pfd.sp
.include spice/cp.sp

* supplies
Vbias_pfd vdd_bias_pfd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vpump vdd_pump 0 {vdd}
Vstatic vdd_static 0 {vdd}

* logic levels through 1 kohm
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Rlow low 0 1k

* a static pump at code 1 on a bias of its own, for the unit current
* Each pump holds its bias lines with 17 pF of its own, so a pump that shares the pfd pump's bias
* doubles that hold and moves the lock offset by about 85 ps; this one does not share it.
Vbias vdd_bias 0 {vdd}
Xbias vdd_bias 0 vref_lo vref_hi nbias pcp ncp bias
Vout meter 0 0.85
Xup1 high low low high high high low low low low low pcp ncp up1 vdd_static 0 cp
Vm_up1 meter up1 0

* clocks through 50 ohm with 200 ps edges
* fb runs two cycles at the first lag, then one cycle at each of -800 to 600 ps in 200 ps steps.
Vref ref_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rref ref_src ref 50
Vfb fb_src 0 pwl(
+ 0 0 4.2000e-09 0 4.4000e-09 {vdd} 1.4000e-08 {vdd}
+ 1.4200e-08 0 2.4200e-08 0 2.4400e-08 {vdd} 3.4000e-08 {vdd}
+ 3.4200e-08 0 4.4200e-08 0 4.4400e-08 {vdd} 5.4000e-08 {vdd}
+ 5.4200e-08 0 6.4400e-08 0 6.4600e-08 {vdd} 7.4200e-08 {vdd}
+ 7.4400e-08 0 8.4600e-08 0 8.4800e-08 {vdd} 9.4400e-08 {vdd}
+ 9.4600e-08 0 1.0480e-07 0 1.0500e-07 {vdd} 1.1460e-07 {vdd}
+ 1.1480e-07 0 1.2500e-07 0 1.2520e-07 {vdd} 1.3480e-07 {vdd}
+ 1.3500e-07 0 1.4520e-07 0 1.4540e-07 {vdd} 1.5500e-07 {vdd}
+ 1.5520e-07 0 1.6540e-07 0 1.6560e-07 {vdd} 1.7520e-07 {vdd}
+ 1.7540e-07 0 1.8560e-07 0 1.8580e-07 {vdd} 1.9540e-07 {vdd}
+ 1.9560e-07 0)
Rfb fb_src fb 50

* pump at code 32 behind the pfd with its own bias, out held mid-window
Xbias_pfd vdd_bias_pfd 0 vref_lo_pfd vref_hi_pfd nbias_pfd pcp_pfd ncp_pfd bias
Xpfd ref fb up upb dn dnb vdd_pfd 0 pfd
Xcp up upb dn dnb high low low low low low high pcp_pfd ncp_pfd cp_out vdd_pump 0 cp
Vm_pfd cp_out meter 0
.ic v(xpfd.xflop_up.a_1108_47#)=0 v(xpfd.xflop_up.a_1283_21#)={vdd}
+ v(xpfd.xflop_dn.a_1108_47#)=0 v(xpfd.xflop_dn.a_1283_21#)={vdd}

.control
set num_threads=1
let failures = 0

* unit current: the pump at code 1 with UP held on, out held by the meter
op
let unit_mid = -i(vm_up1)
if ( length(unit_mid) = 0 )
  echo FAIL: no unit current
  quit 1
end
let unit_ua = unit_mid*1e6
print unit_ua
set unit_amp = "$&unit_mid"

* net charge per cycle against the lag
tran 20p 203n
meas tran charge0 integ i(vm_pfd) from=42n to=62n
meas tran charge1 integ i(vm_pfd) from=62n to=82n
meas tran charge2 integ i(vm_pfd) from=82n to=102n
meas tran charge3 integ i(vm_pfd) from=102n to=122n
meas tran charge4 integ i(vm_pfd) from=122n to=142n
meas tran charge5 integ i(vm_pfd) from=142n to=162n
meas tran charge6 integ i(vm_pfd) from=162n to=182n
meas tran charge7 integ i(vm_pfd) from=182n to=202n
meas tran current_pfd avg i(vpfd) from=42n to=202n
meas tran current_pump avg i(vpump) from=42n to=202n
meas tran current_bias avg i(vbias_pfd) from=42n to=202n
if ( length(charge0) = 0 or length(charge1) = 0 or length(charge2) = 0 or length(charge3) = 0 )
  echo FAIL: no charge figures
  quit 1
end
if ( length(charge4) = 0 or length(charge5) = 0 or length(charge6) = 0 or length(charge7) = 0 )
  echo FAIL: no charge figures
  quit 1
end
if ( length(current_pfd) = 0 or length(current_pump) = 0 or length(current_bias) = 0 )
  echo FAIL: no supply currents
  quit 1
end
let power_uw = -1e6*v(vdd_pump)[0]*(current_pfd + current_pump + current_bias)
compose lags start=-800e-12 stop=600e-12 step=200e-12
let charges = vector(8)
let charges[0] = charge0
let charges[1] = charge1
let charges[2] = charge2
let charges[3] = charge3
let charges[4] = charge4
let charges[5] = charge5
let charges[6] = charge6
let charges[7] = charge7

* lock offset where the net charge crosses zero
let crossings = 0
let falls = 0
let low = 0
let index = 0
while index < 7
  if charges[index] < 0 and charges[index + 1] >= 0
    let crossings = crossings + 1
    let low = index
  end
  if charges[index] > 0 and charges[index + 1] <= 0
    let falls = falls + 1
  end
  let index = index + 1
end
if ( crossings <> 1 or falls > 0 )
  echo FAIL: net charge does not cross zero once, rising, over -800 to 600 ps
  print charges
  quit 1
end
let offset = lags[low] - charges[low]*(lags[low + 1] - lags[low])/(charges[low + 1] - charges[low])
if ( offset < -500e-12 or offset > 300e-12 )
  echo FAIL: no 300 ps of lags either side of the offset
  print charges
  quit 1
end

* charge 300 ps either side, interpolated between lags
let early = offset - 300e-12
let late = offset + 300e-12
let index = 0
while index < 7
  if lags[index] <= early and lags[index + 1] >= early
    let charge_early = charges[index] + (early - lags[index])*(charges[index + 1] - charges[index])/200e-12
  end
  if lags[index] <= late and lags[index + 1] >= late
    let charge_late = charges[index] + (late - lags[index])*(charges[index + 1] - charges[index])/200e-12
  end
  let index = index + 1
end
let gain = (charge_late - charge_early)/600e-12/(32*$unit_amp)
let offset_ps = offset*1e12
let charge_fc = charges*1e15
print offset_ps gain power_uw
print charge_fc
if ( gain < 0.7 or gain > 1.4 )
  echo FAIL: pump charge per unit phase error around the lock offset is outside 0.7 to 1.4 of 32 units
  let failures = failures + 1
end

if ( failures > 0 )
  quit 1
end
echo cp_gain_tb passed
quit 0
.endc

.end
