* v2i_tb: converter current over the control window, with a railed vctrl and from a supply ramp, -40 to 125 C, and its noise

.include $SIGNOFF_HEADER
.include spice/bias.sp
.include spice/v2i.sp

* supplies
Vground vss 0 0
Vsupply vdd vss {vdd}
Vcontrol vctrl vss dc 0.5 ac 1

* converter, read through a copy of one head unit
* The supply current also carries the converter's own reference, so the output is taken from a head unit
* with its drain at mid-supply, times eight: the current of eight head units.
Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias
Xv2i vctrl nbias pbias vdd vss v2i
Cw_pbias pbias vss 10f  $ about 100 um to the head array
Vhead head_drain vss {vdd/2}
Xhead head_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* 33 head units for the noise, core held near its running voltage and its current read through a CCVS
* The ring's switches drop about 15 mV and are left out.
Xnoise_head0 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head1 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head2 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head3 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head4 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head5 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head6 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head7 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head8 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head9 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head10 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head11 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head12 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head13 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head14 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head15 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head16 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head17 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head18 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head19 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head20 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head21 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head22 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head23 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head24 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head25 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head26 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head27 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head28 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head29 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head30 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head31 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnoise_head32 core pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Vcore core vss 1.1
Hnoise noise_out vss Vcore 1

* second converter, started by a 1 us supply ramp with the control at mid-window
Vramp vdd_ramp vss pwl(0 0 1u {vdd})
Vcontrol_ramp vctrl_ramp vss {17*vdd/36}
Xbias_ramp vdd_ramp vss vref_lo_ramp vref_hi_ramp nbias_ramp pcp_ramp ncp_ramp bias
Xv2i_ramp vctrl_ramp nbias_ramp pbias_ramp vdd_ramp vss v2i
Cw_pbias_ramp pbias_ramp vss 10f
Vhead_ramp head_ramp vss {vdd/2}
Xhead_ramp head_ramp pbias_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
set num_threads=1
let temperatures = vector(3)
let temperatures[0] = -40
let temperatures[1] = 27
let temperatures[2] = 125
let spans = vector(3)
let rail_ratios = vector(3)
let fixed = vector(3)
let middle = vector(3)
let started = vector(3)
* a failed noise run leaves these impossible values
let noise_figures = 0*vector(2) - 1

* noise referred to vctrl at mid-window and the corner's temperature, on the grid points at 10 kHz and 1 MHz
op
let noise_point = 17*v(vdd)/36
alter vcontrol dc = $&noise_point
noise v(noise_out) vcontrol dec 10 1k 100meg
* the spectra are in the plot before the integrated one
setplot previous
if ( length(frequency) > 30 )
  if ( abs(frequency[10]/1e4 - 1) < 1e-3 ) and ( abs(frequency[30]/1e6 - 1) < 1e-3 )
    let noise_figures[0] = 1e9*inoise_spectrum[10]
    let noise_figures[1] = 1e9*inoise_spectrum[30]
  end
end
setplot const

* loop state lives in the const plot, since every analysis opens a plot of its own
let row = 0
while row < 3
  let celsius = temperatures[row]
  option temp=$&celsius
  dc Vcontrol 0.3 1.9 0.01
  let current = 8*i(vhead)
  let vlo = v(vref_lo)[0]
  let vhi = v(vref_hi)[0]
  let vmid = 17*v(vdd)[0]/36
  let vrail = v(vdd)[0] - 0.01
  * a failed meas keeps the old value, so start from an impossible one
  let i_fixed = -1
  let i_low = -1
  let i_mid = -1
  let i_high = -1
  let i_rail = -1
  meas dc i_fixed find current at=0.3
  meas dc i_low find current at=$&vlo
  meas dc i_mid find current at=$&vmid
  meas dc i_high find current at=$&vhi
  meas dc i_rail find current at=$&vrail
  if ( i_fixed <= 0 ) or ( i_low <= 0 ) or ( i_mid <= 0 ) or ( i_high <= 0 ) or ( i_rail <= 0 )
    echo "v2i_tb: a measure failed at $&celsius C"
    quit 1
  end
  let spans[row] = i_high / i_low
  let rail_ratios[row] = i_rail / i_high
  let fixed[row] = 1e6*i_fixed
  let middle[row] = 1e6*i_mid
  setplot const
  let row = row + 1
end

* start-up after every sweep, since a sweep run after a transient at another temperature can settle on a
* false operating point
let row = 0
while row < 3
  let celsius = temperatures[row]
  option temp=$&celsius
  tran 10n 20u 0 10n
  let ramped = 8*i(vhead_ramp)
  let i_started = -1
  meas tran i_started avg ramped from=18u to=20u
  if i_started <= 0
    echo "v2i_tb: the ramped converter carries no current at $&celsius C"
    quit 1
  end
  let started[row] = 1e6*i_started
  setplot const
  let row = row + 1
end

let noise_vctrl_10k_nv = noise_figures[0]
let noise_vctrl_1m_nv = noise_figures[1]
if ( noise_vctrl_10k_nv <= 0 ) or ( noise_vctrl_1m_nv <= 0 )
  echo "v2i_tb: the noise measure failed"
  quit 1
end
let span_cold = spans[0]
let span_room = spans[1]
let span_hot = spans[2]
let rail_ratio_cold = rail_ratios[0]
let rail_ratio_room = rail_ratios[1]
let rail_ratio_hot = rail_ratios[2]
let fixed_cold_ua = fixed[0]
let fixed_room_ua = fixed[1]
let fixed_hot_ua = fixed[2]
let mid_cold_ua = middle[0]
let mid_room_ua = middle[1]
let mid_hot_ua = middle[2]
let start_cold_ua = started[0]
let start_room_ua = started[1]
let start_hot_ua = started[2]
let span = vecmin(spans)
let rail_ratio = vecmax(rail_ratios)
let start_error_pct = 100*vecmax(abs(started/middle - 1))
print span_cold span_room span_hot rail_ratio_cold rail_ratio_room rail_ratio_hot
print fixed_cold_ua fixed_room_ua fixed_hot_ua mid_cold_ua mid_room_ua mid_hot_ua
print start_cold_ua start_room_ua start_hot_ua
print span rail_ratio start_error_pct
print noise_vctrl_10k_nv noise_vctrl_1m_nv
if ( span < 1.9 ) or ( vecmax(spans) > 3 ) or ( rail_ratio > 1.35 )
  echo "v2i_tb: out of range"
  quit 1
end
if start_error_pct > 2
  echo "v2i_tb: the ramped converter did not reach its operating point"
  quit 1
end
quit 0
.endc
.end
