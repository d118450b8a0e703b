* vforce_tb: on resistance, off leakage and settling of vctrl from 0 V

.include $SIGNOFF_HEADER
.include spice/vforce.sp
.include spice/lpf.sp
.include spice/v2i.sp

.param vref_lo_v={0.5*vdd/1.8} vref_hi_v={1.2*vdd/1.8}
.param t_force=100n t_release=14u

* supplies and window ends
Vdd vdd 0 {vdd}
Vlo vref_lo 0 {vref_lo_v}
Vhi vref_hi 0 {vref_hi_v}

* force drivers
* Each force line comes from an inverter of kit devices sized as sky130_fd_sc_hd__inv_1,
* fed through 50 ohm with 200 ps edges.
.subckt driver in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver

Vsteady_on steady_on_src 0 0
Vsteady_off steady_off_src 0 {vdd}
Vpulse pulse_src 0 pulse({vdd} 0 {t_force} 200p 200p {t_release-t_force} 1)
Rsteady_on steady_on_src steady_on_in 50
Rsteady_off steady_off_src steady_off_in 50
Rpulse pulse_src pulse_in 50
Xdrv_on steady_on_in force_on vdd 0 driver
Xdrv_off steady_off_in force_off vdd 0 driver
Xdrv_pulse pulse_in force_pulse vdd 0 driver

* on resistance at each window end
Vron_lo ron_lo_node 0 dc {vref_lo_v} ac 1
Vron_hi ron_hi_node 0 dc {vref_hi_v} ac 1
Xron_lo ron_lo_node vref_lo vref_hi force_on force_off vdd 0 vforce
Xron_hi ron_hi_node vref_lo vref_hi force_off force_on vdd 0 vforce

* off leakage over the vctrl range
Vleak leak_node 0 dc 0.9
Xleak leak_node vref_lo vref_hi force_off force_off vdd 0 vforce

* bare 50 pF from 0 V
Xbare_lo bare_lo vref_lo vref_hi force_pulse force_off vdd 0 vforce
Xbare_hi bare_hi vref_lo vref_hi force_off force_pulse vdd 0 vforce
Cbare_lo bare_lo 0 50p
Cbare_hi bare_hi 0 50p

* loop filter from 0 V
Xfilt_lo vctrl_lo vref_lo vref_hi force_pulse force_off vdd 0 vforce
Xfilt_hi vctrl_hi vref_lo vref_hi force_off force_pulse vdd 0 vforce
Xlpf_lo cp_lo vctrl_lo 0 lpf
Xlpf_hi cp_hi vctrl_hi 0 lpf
Xv2i_lo vctrl_lo nbias pbias_lo vdd 0 v2i
Xv2i_hi vctrl_hi nbias pbias_hi vdd 0 v2i

* v2i's 5 uA unit, from a diode of the nbias unit device
Inbias vdd nbias 5u
XMnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ic v(bare_lo)=0 v(bare_hi)=0 v(vctrl_lo)=0 v(vctrl_hi)=0 v(cp_lo)=0 v(cp_hi)=0
+ v(xlpf_lo.mid)=0 v(xlpf_hi.mid)=0

.control
set num_threads=1
let failures = 0

* on resistance
ac dec 1 1k 1k
let ron_lo = 1/mag(i(vron_lo))
let ron_hi = 1/mag(i(vron_hi))
print ron_lo ron_hi
if ( length(ron_lo) > 0 and length(ron_hi) > 0 )
else
  echo FAIL: no on resistance
  quit 1
end

* off leakage, vctrl from 0.3 to 1.5 V
dc vleak 0.3 1.5 0.01
let ileak = abs(i(vleak))
meas dc leak_max max ileak
let leak_max_na = leak_max*1e9
print leak_max_na
if ( leak_max lt 1n )
else
  echo FAIL: off leakage above 1 nA or not measured
  let failures = failures + 1
end

* settling from 0 V
tran 2n 16u
let err_bare_lo = abs(v(bare_lo) - v(vref_lo))
let err_bare_hi = abs(v(bare_hi) - v(vref_hi))
let err_vctrl_lo = abs(v(vctrl_lo) - v(vref_lo))
let err_vctrl_hi = abs(v(vctrl_hi) - v(vref_hi))
let err_cp_lo = abs(v(cp_lo) - v(vref_lo))
let err_cp_hi = abs(v(cp_hi) - v(vref_hi))
meas tran t_bare_lo when err_bare_lo=2m fall=last from=100n to=13.9u
meas tran t_bare_hi when err_bare_hi=2m fall=last from=100n to=13.9u
meas tran t_vctrl_lo when err_vctrl_lo=2m fall=last from=100n to=13.9u
meas tran t_vctrl_hi when err_vctrl_hi=2m fall=last from=100n to=13.9u
meas tran t_cp_lo when err_cp_lo=2m fall=last from=100n to=13.9u
meas tran t_cp_hi when err_cp_hi=2m fall=last from=100n to=13.9u
meas tran end_err_lo find err_vctrl_lo at=13.9u
meas tran end_err_hi find err_vctrl_hi at=13.9u
meas tran peak_lo max v(vctrl_lo) from=14u to=14.5u
meas tran dip_lo min v(vctrl_lo) from=14u to=14.5u
meas tran peak_hi max v(vctrl_hi) from=14u to=14.5u
meas tran dip_hi min v(vctrl_hi) from=14u to=14.5u
if ( length(t_bare_lo) > 0 and length(t_bare_hi) > 0 and length(t_vctrl_lo) > 0 and length(t_vctrl_hi) > 0 )
else
  echo FAIL: vctrl never settled
  quit 1
end
if ( length(t_cp_lo) > 0 and length(t_cp_hi) > 0 and length(peak_lo) > 0 and length(dip_lo) > 0 )
else
  echo FAIL: filter never settled or no release step
  quit 1
end

let settle_bare_lo_ns = (t_bare_lo - 100n)*1e9
let settle_bare_hi_ns = (t_bare_hi - 100n)*1e9
let settle_vctrl_lo_ns = (t_vctrl_lo - 100n)*1e9
let settle_vctrl_hi_ns = (t_vctrl_hi - 100n)*1e9
let settle_cp_lo_ns = (t_cp_lo - 100n)*1e9
let settle_cp_hi_ns = (t_cp_hi - 100n)*1e9
let release_lo_mv = 1e3*(peak_lo - dip_lo)
let release_hi_mv = 1e3*(peak_hi - dip_hi)
print settle_bare_lo_ns settle_bare_hi_ns settle_vctrl_lo_ns settle_vctrl_hi_ns
print settle_cp_lo_ns settle_cp_hi_ns release_lo_mv release_hi_mv

if ( settle_bare_lo_ns lt 1000 and settle_bare_hi_ns lt 1000 )
else
  echo FAIL: 50 pF not within 2 mV in 1 us
  let failures = failures + 1
end
if ( end_err_lo lt 2m and end_err_hi lt 2m )
else
  echo FAIL: vctrl off its reference at the end of forcing
  let failures = failures + 1
end

if ( failures = 0 )
else
  quit 1
end
echo vforce_tb passed
quit 0
.endc

.end
