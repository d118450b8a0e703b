* v2i_tb: converter current over the control window and with a railed vctrl, -40 to 125 C

.include $SIGNOFF_HEADER
.include spice/bias.sp
.include spice/v2i.sp

* supplies
Vground vss 0 0
Vsupply vdd vss {vdd}
Vv2i vdd_v2i vss {vdd}
Vcontrol vctrl vss 0.5

* converter on its own supply
Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias
Xv2i vctrl nbias pbias vdd_v2i vss v2i
Cw_pbias pbias vss 10f  $ about 100 um to the head array

.control
set num_threads=1
let temperatures = vector(3)
let temperatures[0] = -40
let temperatures[1] = 27
let temperatures[2] = 125
let spans = vector(3)
let rail_ratios = vector(3)

* loop state lives in the const plot, since every analysis opens a plot of its own
let row = 0
while row < 3
  let celsius = temperatures[row]
  option temp=$&celsius
  dc Vcontrol 0.3 1.9 0.01
  let current = -i(vv2i)
  let vlo = v(vref_lo)[0]
  let vhi = v(vref_hi)[0]
  let vrail = v(vdd)[0] - 0.01
  * a failed meas keeps the old value, so start from an impossible one
  let i_low = -1
  let i_high = -1
  let i_rail = -1
  meas dc i_low find current at=$&vlo
  meas dc i_high find current at=$&vhi
  meas dc i_rail find current at=$&vrail
  if ( i_low <= 0 ) or ( i_high <= 0 ) or ( i_rail <= 0 )
    echo "v2i_tb: a measure failed at $&celsius C"
    quit 1
  end
  let spans[row] = i_high / i_low
  let rail_ratios[row] = i_rail / i_high
  setplot const
  let row = row + 1
end

let span_cold = spans[0]
let span_room = spans[1]
let span_hot = spans[2]
let rail_ratio_cold = rail_ratios[0]
let rail_ratio_room = rail_ratios[1]
let rail_ratio_hot = rail_ratios[2]
let span = vecmin(spans)
let rail_ratio = vecmax(rail_ratios)
print span_cold span_room span_hot rail_ratio_cold rail_ratio_room rail_ratio_hot
print span rail_ratio
if ( span < 1.9 ) or ( vecmax(spans) > 3 ) or ( rail_ratio > 1.35 )
  echo "v2i_tb: out of range"
  quit 1
end
quit 0
.endc
.end
