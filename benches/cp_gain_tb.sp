* cp_gain_tb: the pump behind the pfd, its net charge per cycle over the modulator's swing of fb lag, and its gain around the lock offset
* The static pumps of cp_tb are left out. The unit pump sits in a circuit of its own, solved once after the
* transient, so the transient carries only the pfd, its pump and their bias.

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/bias.sp
.include spice/pfd.sp
.include spice/cp.sp

* supplies
Vbias_pfd vdd_bias_pfd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vpump vdd_pump 0 {vdd}

* logic levels through 1 kohm
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Rlow low 0 1k

* pump output held mid-window
Vout meter 0 0.85

* clocks through 50 ohm with 200 ps edges
* fb runs one cycle at -5 ns, then one cycle at each lag from -5 to +5 ns, two VCO periods at 400 MHz
* either side and 125 ps apart near zero.
Vref ref_src 0 pulse(0 {vdd} 9.9n 200p 200p 9.6n 20n)
Rref ref_src ref 50
Vfb fb_src 0 pwl(
+ 0 0 4.9000n 0 5.1000n {vdd} 14.7000n {vdd}
+ 14.9000n 0 24.9000n 0 25.1000n {vdd} 34.7000n {vdd}
+ 34.9000n 0 46.9000n 0 47.1000n {vdd} 56.7000n {vdd}
+ 56.9000n 0 67.9000n 0 68.1000n {vdd} 77.7000n {vdd}
+ 77.9000n 0 88.9000n 0 89.1000n {vdd} 98.7000n {vdd}
+ 98.9000n 0 109.4000n 0 109.6000n {vdd} 119.2000n {vdd}
+ 119.4000n 0 129.6500n 0 129.8500n {vdd} 139.4500n {vdd}
+ 139.6500n 0 149.7750n 0 149.9750n {vdd} 159.5750n {vdd}
+ 159.7750n 0 169.9000n 0 170.1000n {vdd} 179.7000n {vdd}
+ 179.9000n 0 190.0250n 0 190.2250n {vdd} 199.8250n {vdd}
+ 200.0250n 0 210.1500n 0 210.3500n {vdd} 219.9500n {vdd}
+ 220.1500n 0 230.4000n 0 230.6000n {vdd} 240.2000n {vdd}
+ 240.4000n 0 250.9000n 0 251.1000n {vdd} 260.7000n {vdd}
+ 260.9000n 0 271.9000n 0 272.1000n {vdd} 281.7000n {vdd}
+ 281.9000n 0 292.9000n 0 293.1000n {vdd} 302.7000n {vdd}
+ 302.9000n 0 314.9000n 0 315.1000n {vdd} 324.7000n {vdd}
+ 324.9000n 0)
Rfb fb_src fb 50

* pump at code 32 behind the pfd with its own bias, out held mid-window
Xbias_pfd vdd_bias_pfd 0 vref_lo_pfd vref_hi_pfd nbias_pfd pcp_pfd ncp_pfd bias
Xpfd ref fb high up upb dn dnb vdd_pfd 0 pfd
Xcp up upb dn dnb high low low low low low high pcp_pfd ncp_pfd cp_out vdd_pump 0 cp
Vm_pfd cp_out meter 0
.ic v(xpfd.xflop_up.a_1108_47#)=0 v(xpfd.xflop_up.a_1283_21#)={vdd}
+ v(xpfd.xflop_dn.a_1108_47#)=0 v(xpfd.xflop_dn.a_1283_21#)={vdd}
* At the default truncation error the charge per cycle scattered by about 0.3 fC at ff.
.options trtol=1

.control
set num_threads=1
let failures = 0

* net charge per cycle against the lag, and the tail once every pulse is over
tran 20p 324.5n 0 20p
meas tran charge0 integ i(vm_pfd) from=24n to=44n
meas tran tail0 integ i(vm_pfd) from=38n to=44n
meas tran charge1 integ i(vm_pfd) from=44n to=64n
meas tran tail1 integ i(vm_pfd) from=58n to=64n
meas tran charge2 integ i(vm_pfd) from=64n to=84n
meas tran tail2 integ i(vm_pfd) from=78n to=84n
meas tran charge3 integ i(vm_pfd) from=84n to=104n
meas tran tail3 integ i(vm_pfd) from=98n to=104n
meas tran charge4 integ i(vm_pfd) from=104n to=124n
meas tran tail4 integ i(vm_pfd) from=118n to=124n
meas tran charge5 integ i(vm_pfd) from=124n to=144n
meas tran tail5 integ i(vm_pfd) from=138n to=144n
meas tran charge6 integ i(vm_pfd) from=144n to=164n
meas tran tail6 integ i(vm_pfd) from=158n to=164n
meas tran charge7 integ i(vm_pfd) from=164n to=184n
meas tran tail7 integ i(vm_pfd) from=178n to=184n
meas tran charge8 integ i(vm_pfd) from=184n to=204n
meas tran tail8 integ i(vm_pfd) from=198n to=204n
meas tran charge9 integ i(vm_pfd) from=204n to=224n
meas tran tail9 integ i(vm_pfd) from=218n to=224n
meas tran charge10 integ i(vm_pfd) from=224n to=244n
meas tran tail10 integ i(vm_pfd) from=238n to=244n
meas tran charge11 integ i(vm_pfd) from=244n to=264n
meas tran tail11 integ i(vm_pfd) from=258n to=264n
meas tran charge12 integ i(vm_pfd) from=264n to=284n
meas tran tail12 integ i(vm_pfd) from=278n to=284n
meas tran charge13 integ i(vm_pfd) from=284n to=304n
meas tran tail13 integ i(vm_pfd) from=298n to=304n
meas tran charge14 integ i(vm_pfd) from=304n to=324n
meas tran tail14 integ i(vm_pfd) from=318n to=324n
meas tran current_pfd avg i(vpfd) from=24n to=324n
meas tran current_pump avg i(vpump) from=24n to=324n
meas tran current_bias avg i(vbias_pfd) from=24n to=324n
if ( length(charge0) = 0 or length(charge1) = 0 or length(charge2) = 0 or length(charge3) = 0 or length(charge4) = 0 or length(tail0) = 0 or length(tail1) = 0 or length(tail2) = 0 or length(tail3) = 0 or length(tail4) = 0 )
  echo FAIL: no charge figures
  quit 1
end
if ( length(charge5) = 0 or length(charge6) = 0 or length(charge7) = 0 or length(charge8) = 0 or length(charge9) = 0 or length(tail5) = 0 or length(tail6) = 0 or length(tail7) = 0 or length(tail8) = 0 or length(tail9) = 0 )
  echo FAIL: no charge figures
  quit 1
end
if ( length(charge10) = 0 or length(charge11) = 0 or length(charge12) = 0 or length(charge13) = 0 or length(charge14) = 0 or length(tail10) = 0 or length(tail11) = 0 or length(tail12) = 0 or length(tail13) = 0 or length(tail14) = 0 )
  echo FAIL: no charge figures
  quit 1
end
if ( length(current_pfd) = 0 or length(current_pump) = 0 or length(current_bias) = 0 )
  echo FAIL: no supply currents
  quit 1
end
let power_uw = -1e6*v(vdd_pump)[0]*(current_pfd + current_pump + current_bias)
let pump_supply_ua = -1e6*current_pump
let lags = vector(15)
let charges = vector(15)
let tails = vector(15)
let lags[0] = -5e-9
let lags[1] = -3e-9
let lags[2] = -2e-9
let lags[3] = -1e-9
let lags[4] = -0.5e-9
let lags[5] = -0.25e-9
let lags[6] = -0.125e-9
let lags[7] = 0e-9
let lags[8] = 0.125e-9
let lags[9] = 0.25e-9
let lags[10] = 0.5e-9
let lags[11] = 1e-9
let lags[12] = 2e-9
let lags[13] = 3e-9
let lags[14] = 5e-9
let charges[0] = charge0
let tails[0] = tail0
let charges[1] = charge1
let tails[1] = tail1
let charges[2] = charge2
let tails[2] = tail2
let charges[3] = charge3
let tails[3] = tail3
let charges[4] = charge4
let tails[4] = tail4
let charges[5] = charge5
let tails[5] = tail5
let charges[6] = charge6
let tails[6] = tail6
let charges[7] = charge7
let tails[7] = tail7
let charges[8] = charge8
let tails[8] = tail8
let charges[9] = charge9
let tails[9] = tail9
let charges[10] = charge10
let tails[10] = tail10
let charges[11] = charge11
let tails[11] = tail11
let charges[12] = charge12
let tails[12] = tail12
let charges[13] = charge13
let tails[13] = tail13
let charges[14] = charge14
let tails[14] = tail14

* unit current: a static pump at code 1 with UP held on, out held by the meter, on a bias of its own
* Each pump holds its bias lines with 17 pF of its own, so a pump that shared the pfd pump's bias would
* double that hold and move the lock offset. A circuit of its own keeps it out of the transient.
set charge_plot = $curplot
setcs header = "$SIGNOFF_HEADER"
circbyline * cp_gain_tb unit pump
circbyline .include $header
circbyline .include spice/bias.sp
circbyline .include spice/cp.sp
circbyline Vbias vdd_bias 0 {vdd}
circbyline Vstatic vdd_static 0 {vdd}
circbyline Vhigh high_src 0 {vdd}
circbyline Rhigh high_src high 1k
circbyline Rlow low 0 1k
circbyline Xbias vdd_bias 0 vref_lo vref_hi nbias pcp ncp bias
circbyline Vout meter 0 0.85
circbyline Xup1 high low low high high high low low low low low pcp ncp up1 vdd_static 0 cp
circbyline Vm_up1 meter up1 0
circbyline .end
op
let unit_mid = -i(vm_up1)
if ( length(unit_mid) = 0 )
  echo FAIL: no unit current
  quit 1
end
let unit_ua = unit_mid*1e6
print unit_ua
set unit_amp = "$&unit_mid"
setplot $charge_plot

* lock offset where the net charge crosses zero
let crossings = 0
let falls = 0
let low = 0
let index = 0
while index < 14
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
  echo FAIL: net charge does not cross zero once, rising, over the lags
  print charges
  quit 1
end
let offset = lags[low] - charges[low]*(lags[low + 1] - lags[low])/(charges[low + 1] - charges[low])

* charge 300 ps either side, interpolated between lags
let early = offset - 300e-12
let late = offset + 300e-12
if ( early < lags[0] or late > lags[14] )
  echo FAIL: no 300 ps of lags either side of the offset
  quit 1
end
let index = 0
while index < 14
  let span = lags[index + 1] - lags[index]
  if lags[index] <= early and lags[index + 1] >= early
    let charge_early = charges[index] + (early - lags[index])*(charges[index + 1] - charges[index])/span
  end
  if lags[index] <= late and lags[index + 1] >= late
    let charge_late = charges[index] + (late - lags[index])*(charges[index + 1] - charges[index])/span
  end
  let index = index + 1
end
let gain = (charge_late - charge_early)/600e-12/(32*$unit_amp)

* departure from the least-squares line over the whole sweep, as lag
let lag_dev = lags - mean(lags)
let charge_dev = charges - mean(charges)
let slope = mean(lag_dev*charge_dev)/mean(lag_dev*lag_dev)
let slope_units = slope/(32*$unit_amp)
let departure = charge_dev - slope*lag_dev
let nonlinearity_ps = 1e12*vecmax(abs(departure))/slope
let tail_fc = 1e15*vecmax(abs(tails))
let offset_ps = offset*1e12
let charge_fc = charges*1e15
print offset_ps gain slope_units nonlinearity_ps tail_fc pump_supply_ua power_uw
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
