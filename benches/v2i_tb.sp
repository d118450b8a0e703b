* v2i_tb: converter current over the control window and with a railed vctrl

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
  echo "v2i_tb: a measure failed"
  quit 1
end
let span = i_high / i_low
let rail_ratio = i_rail / i_high
print span rail_ratio
if ( span < 1.9 ) or ( span > 3 ) or ( rail_ratio > 1.35 )
  echo "v2i_tb: out of range"
  quit 1
end
quit 0
.endc
.end
