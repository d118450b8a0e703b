* lpf_tb: impedance, element values, zero and poles, and current-step response of the loop filter

.include $SIGNOFF_HEADER
.include spice/lpf.sp
.include spice/vforce.sp
.include spice/v2i.sp

* supplies and window ends
Vdd vdd 0 {vdd}
Vlo vref_lo 0 {0.5*vdd/1.8}
Vhi vref_hi 0 {1.2*vdd/1.8}

* forces held low through 50 ohm, so vforce and v2i load vctrl as they do in lock
Vforce_off force_src 0 0
Rforce_lo force_src force_lo 50
Rforce_hi force_src force_hi 50

* pump current: 1 A for the impedance, 12 uA from 100 ns for the step
Ipump 0 in dc 0 ac 1 pwl(0 0 100n 0 100.2n 12u)

* The filter has no DC path of its own, so 1 Gohm, far above its 3 Mohm at 1 kHz, sets the
* operating point mid-window instead of the off gates' leakage.
Vbias bias 0 0.85
Rbias bias in 1g

* v2i's 5 uA unit, from a diode of the nbias unit device
Inbias vdd nbias 5u
XMnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xlpf in vctrl 0 lpf
Xforce vctrl vref_lo vref_hi force_lo force_hi vdd 0 vforce
Xv2i vctrl nbias pbias vdd 0 v2i

* Without this nodeset the ff operating point lands on a false v2i solution with 47 kV inside it.
.nodeset v(pbias)=1.1

.ic v(in)=0.5 v(xlpf.mid)=0.5 v(vctrl)=0.5

.control
set num_threads=1
let failures = 0

* current step
tran 1n 2.2u
meas tran v_start find v(vctrl) at=90n
meas tran v_early find v(vctrl) at=1.1u
meas tran v_late find v(vctrl) at=2.1u
if ( length(v_start) > 0 and length(v_early) > 0 and length(v_late) > 0 )
else
  echo FAIL: no step response
  quit 1
end
let slope = (v_late - v_early)/1u
let step_ctot_pf = 12u/slope*1e12
let step_offset_mv = 1e3*(v_early - v_start - slope*(1.1u - 100.1n))

* impedance sweep
ac dec 100 1k 1g
let zin = v(in)
let zin_phase = cph(zin)*180/pi
meas ac z_peak_phase_deg max zin_phase
if ( length(z_peak_phase_deg) > 0 )
else
  echo FAIL: no impedance sweep
  quit 1
end

* element values
* C3 here includes the vforce and v2i inputs.
* Each branch voltage ratio is a first-order lag, and the admittance is linear in C1, C2 and C3
* once the two time constants are known, so 1 kHz and 10 MHz fix every value.
let w1 = 2*pi*real(frequency[400])
let a = v(xlpf.mid)/v(in)
let b = v(vctrl)/v(in)
let y = 1/(v(in)*j(2*pi*frequency))
let tau1 = imag(1/a[400])/w1
let tau3 = imag(1/b[400])/w1
let ra = real(a[0]) - real(a[400])
let rb = real(b[0]) - real(b[400])
let rw = real(y[0]) - real(y[400])
let det = ra*imag(b[400]) - rb*imag(a[400])
let c1 = (rw*imag(b[400]) - rb*imag(y[400]))/det
let c3 = (ra*imag(y[400]) - rw*imag(a[400]))/det
let c2 = real(y[400]) - c1*real(a[400]) - c3*real(b[400])
let r1 = tau1/c1
let r3 = tau3/c3
let ctot = c1 + c2 + c3

* zero and poles of vctrl over pump current
let qa = c2*tau1*tau3
let qb = c2*(tau1 + tau3) + c1*tau3 + c3*tau1
let root = sqrt(qb*qb - 4*qa*ctot)
let fz_khz = 1e-3/(2*pi*tau1)
let fp2_mhz = 1e-6*(qb - root)/(2*qa)/(2*pi)
let fp3_mhz = 1e-6*(qb + root)/(2*qa)/(2*pi)

let r1_kohm = r1*1e-3
let r3_kohm = r3*1e-3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let c3_pf = c3*1e12
let ctot_pf = ctot*1e12
print r1_kohm c1_pf c2_pf r3_kohm c3_pf ctot_pf
print fz_khz fp2_mhz fp3_mhz

* step response against the fitted values
let fit_offset_mv = 1e3*12u*(tau1 - qb/ctot)/ctot
let step_ctot_pf = tran1.step_ctot_pf
let step_offset_mv = tran1.step_offset_mv
print step_ctot_pf step_offset_mv fit_offset_mv
let ctot_err_pct = 100*abs(step_ctot_pf/ctot_pf - 1)
let offset_err_pct = 100*abs(step_offset_mv/fit_offset_mv - 1)
print ctot_err_pct offset_err_pct

* checks
if ( ctot_err_pct lt 1 and offset_err_pct lt 1 )
else
  echo FAIL: step response and impedance disagree
  let failures = failures + 1
end
if ( r1_kohm gt 12.8 and r1_kohm lt 19.2 and r3_kohm gt 12.8 and r3_kohm lt 19.2 )
else
  echo FAIL: R1 or R3 more than 20% from 16 kohm
  let failures = failures + 1
end
if ( fz_khz gt 100 and fz_khz lt 400 and fp2_mhz gt 10*fz_khz*1e-3 and fp3_mhz gt fp2_mhz )
else
  echo FAIL: zero and poles out of place
  let failures = failures + 1
end
if ( abs(r3_kohm/r1_kohm - 1) lt 0.005 )
else
  echo FAIL: R1 and R3 differ
  let failures = failures + 1
end
if ( c1_pf gt 40 and c1_pf lt 60 and c2_pf gt 1.6 and c2_pf lt 2.4 and c3_pf gt 0.64 and c3_pf lt 1.04 )
else
  echo FAIL: a capacitor more than 20% from its value
  let failures = failures + 1
end

if ( failures = 0 )
else
  quit 1
end
echo lpf_tb passed
quit 0
.endc

.end
