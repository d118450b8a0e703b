* bias_tb: operating point, pump unit current and Icp*R1, start-up from a supply ramp, nbias over temperature

.include $SIGNOFF_HEADER
.include spice/bias.sp
.include spice/cp.sp

* supplies
Vbias vdd_bias 0 {vdd}
Vpump vdd_pump 0 {vdd}
Vramp vdd_ramp 0 pwl(0 0 10u {vdd})

* logic levels through 1 kohm
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Rlow low 0 1k

* reference under test, loaded by the pump
Xbias vdd_bias 0 vref_lo vref_hi nbias pcp ncp bias
Xpump_up high low low high high low low low low low high pcp ncp out_up vdd_pump 0 cp
Xpump_dn low high high low high low low low low low high pcp ncp out_dn vdd_pump 0 cp

* the loop filter holds out near mid-window
Vout meter 0 0.85
Vmeter_up meter out_up 0
Vmeter_dn out_dn meter 0

* nbias unit, drain held in saturation
Vunit unit_drain 0 0.9
XMunit unit_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one segment of the filter's R1
Vr1 r1_top 0 0.2
XR1 r1_top 0 0 sky130_fd_pr__res_high_po_0p35 l=15.11

* copy started by the ramp, with its own pump load
Xbias_ramp vdd_ramp 0 ramp_lo ramp_hi ramp_nbias ramp_pcp ramp_ncp bias
Xpump_ramp high low low high high low low low low low high ramp_pcp ramp_ncp ramp_out vdd_ramp 0 cp
Vramp_out ramp_meter 0 0.85
Vmeter_ramp ramp_meter ramp_out 0

.control
set num_threads=1
let failures = 0

* operating point
op
let nbias_v = v(nbias)
let vref_lo_v = v(vref_lo)
let vref_hi_v = v(vref_hi)
let pcp_v = v(pcp)
let ncp_v = v(ncp)
let inbias_ua = -1e6*i(vunit)
let icp_up_ua = -1e6*i(vmeter_up)
let icp_dn_ua = -1e6*i(vmeter_dn)
let iunit_ua = icp_up_ua/32
let r1_kohm = -0.2/i(vr1)/1e3
let icp_r1_v = icp_up_ua*r1_kohm*1e-3
let bias_power_uw = -1e6*v(vdd_bias)*i(vbias)
print nbias_v vref_lo_v vref_hi_v pcp_v ncp_v
print inbias_ua iunit_ua icp_up_ua icp_dn_ua r1_kohm icp_r1_v bias_power_uw
if ( length(icp_r1_v) = 0 or length(inbias_ua) = 0 )
  echo FAIL: no operating point
  quit 1
end
set nbias_op = "$&nbias_v"
set icp_op = "$&icp_up_ua"

* checks
* the buffers add a few mV of systematic offset to the ladder's 5/18 and 12/18 of vdd
let vref_lo_error_mv = 1e3*(vref_lo_v - v(vdd_bias)*5/18)
let vref_hi_error_mv = 1e3*(vref_hi_v - v(vdd_bias)*12/18)
print vref_lo_error_mv vref_hi_error_mv
if ( abs(vref_lo_error_mv) > 10 or abs(vref_hi_error_mv) > 10 )
  echo FAIL: window ends more than 10 mV off 5/18 and 12/18 of vdd
  let failures = failures + 1
end
if ( inbias_ua < 4 or inbias_ua > 6 )
  echo FAIL: nbias unit outside 4 to 6 uA
  let failures = failures + 1
end
if ( icp_r1_v < 0.17 or icp_r1_v > 0.23 )
  echo FAIL: Icp*R1 at code 32 outside 0.17 to 0.23 V
  let failures = failures + 1
end

* nbias unit from -40 to 125 C
* This sweep must come before the transient. Run after it, ngspice read the unit 8 to 11% high over the whole range.
dc temp -40 125 5
let unit_sweep = -1e6*i(vunit)
if ( length(unit_sweep) < 34 )
  echo FAIL: temperature sweep incomplete
  quit 1
end
let inbias_min_ua = vecmin(unit_sweep)
let inbias_max_ua = vecmax(unit_sweep)
print inbias_min_ua inbias_max_ua
if ( inbias_min_ua < 4 or inbias_max_ua > 6 )
  echo FAIL: nbias unit outside 4 to 6 uA between -40 and 125 C
  let failures = failures + 1
end

* start-up from a 10 us supply ramp
tran 20n 40u
meas tran ramp_nbias_end find v(ramp_nbias) at=40u
meas tran ramp_icp_end find i(vmeter_ramp) at=40u
if ( length(ramp_nbias_end) = 0 or length(ramp_icp_end) = 0 )
  echo FAIL: no start-up figures
  quit 1
end
let ramp_target = 0.9*ramp_nbias_end
meas tran startup_time when v(ramp_nbias)=ramp_target cross=last
if ( length(startup_time) = 0 )
  echo FAIL: nbias never rose
  quit 1
end
let startup_us = startup_time*1e6
let ramp_icp_ua = -ramp_icp_end*1e6
print startup_us ramp_icp_ua
if ( abs(ramp_nbias_end - $nbias_op) > 0.01 or abs(ramp_icp_ua - $icp_op) > 0.02*$icp_op )
  echo FAIL: the ramped copy did not reach the operating point
  let failures = failures + 1
end

if ( failures > 0 )
  quit 1
end
echo bias_tb passed
quit 0
.endc

.end
