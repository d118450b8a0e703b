* drift_tb: oscillator frequency at band code 37 over -40 to 125 C, mid-window and railed control, and code 34 railed

.include $SIGNOFF_HEADER
.include spice/bias.sp
.include spice/v2i.sp
.include spice/ring.sp
.include spice/outbuf.sp

* supplies
Vground vss 0 0
Vsupply vdd vss {vdd}
Vv2i vdd_v2i vss {vdd}

* control and band code, 37 (b0, b2, b5) unless switched
Vcontrol control vss {17*vdd/36}
Rcontrol control vctrl 1k
Vbit0 bit0 vss {vdd}
Vbit1 bit1 vss 0
Vbit2 bit2 vss {vdd}
Vbit3 bit3 vss 0
Vbit4 bit4 vss 0
Vbit5 bit5 vss {vdd}
Rb0 bit0 b0 1k
Rb1 bit1 b1 1k
Rb2 bit2 b2 1k
Rb3 bit3 b3 1k
Rb4 bit4 b4 1k
Rb5 bit5 b5 1k

* oscillator, v2i on its own supply so its current can be read
Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias
Xv2i vctrl nbias pbias vdd_v2i vss v2i
Xring pbias b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 vdd vss ring
Cw_pbias pbias vss 15f  $ about 150 um from v2i to the head array

* buffer inputs as loads
Xbuffer0 p0 out0 tap0 vadj vdd vss outbuf
Xbuffer90 p90 out90 tap90 vadj vdd vss outbuf
Xbuffer180 p180 out180 tap180 vadj vdd vss outbuf
Xbuffer270 p270 out270 tap270 vadj vdd vss outbuf
Rvadj_high vdd vadj 100k
Rvadj_low vadj vss 100k
Cout0 out0 vss 60f
Cout90 out90 vss 60f
Cout180 out180 vss 60f
Cout270 out270 vss 60f
Ctap0 tap0 vss 20f
Ctap90 tap90 vss 20f
Ctap180 tap180 vss 20f
Ctap270 tap270 vss 20f

* nbias unit, drain held in saturation
Vunit unit_drain vss 0.9
XMunit unit_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ic v(p0)=0 v(p90)={vdd} v(p180)=0 v(p270)={vdd}

.options method=trap
.control
set num_threads=1
let failures = 0
let temperatures = vector(3)
let temperatures[0] = -40
let temperatures[1] = 27
let temperatures[2] = 125
* by temperature, each with the control at mid-window, at vref_hi and at vdd
let frequency = vector(9)
let current = vector(9)
let unit = vector(3)
let control_value = vector(3)
* code 34 with the control at vdd, by temperature
let limit_34 = vector(3)

* loop state and results live in the const plot, since every analysis opens a plot of its own
let row = 0
while row < 3
  let celsius = temperatures[row]
  option temp=$&celsius

  op
  let unit[row] = -1e6*i(vunit)
  let control_value[0] = 17*v(vdd)/36
  let control_value[1] = v(vref_hi)
  let control_value[2] = v(vdd)
  setplot const

  let column = 0
  while column < 3
    let setting = control_value[column]
    alter vcontrol dc = $&setting
    tran 8p 30n 0 8p
    * a failed meas keeps the old value, so start from an impossible one
    let level = -1
    meas tran level avg v(p0) from=18n to=30n
    let rise_a = -1
    let rise_b = -1
    let v2i_a = 1
    meas tran rise_a when v(p0)=level rise=1 from=18n
    meas tran rise_b when v(p0)=level rise=5 from=18n
    meas tran v2i_a avg i(vv2i) from=18n to=30n
    if ( level <= 0 ) or ( rise_a < 0 ) or ( rise_b <= rise_a ) or ( v2i_a >= 0 )
      echo "drift_tb: no oscillation at $&celsius C, control $&setting V"
      quit 1
    end
    let frequency[3*row + column] = 4 / (rise_b - rise_a) / 1e6
    let current[3*row + column] = -1e6*v2i_a
    setplot const
    let column = column + 1
  end

  * code 34 (b1, b5) railed, then back to code 37
  let high = control_value[2]
  alter vbit0 dc = 0
  alter vbit1 dc = $&high
  alter vbit2 dc = 0
  alter vcontrol dc = $&high
  tran 8p 30n 0 8p
  let level = -1
  meas tran level avg v(p0) from=18n to=30n
  let rise_a = -1
  let rise_b = -1
  meas tran rise_a when v(p0)=level rise=1 from=18n
  meas tran rise_b when v(p0)=level rise=5 from=18n
  if ( level <= 0 ) or ( rise_a < 0 ) or ( rise_b <= rise_a )
    echo "drift_tb: no oscillation in code 34 at $&celsius C, control at vdd"
    quit 1
  end
  let limit_34[row] = 4 / (rise_b - rise_a) / 1e6
  setplot const
  alter vbit0 dc = $&high
  alter vbit1 dc = 0
  alter vbit2 dc = $&high
  let row = row + 1
end

let mid = vector(3)
let top = vector(3)
let rail = vector(3)
let row = 0
while row < 3
  let mid[row] = frequency[3*row]
  let top[row] = frequency[3*row + 1]
  let rail[row] = frequency[3*row + 2]
  let row = row + 1
end
let f_cold_mhz = mid[0]
let f_room_mhz = mid[1]
let f_hot_mhz = mid[2]
let top_cold_mhz = top[0]
let top_room_mhz = top[1]
let top_hot_mhz = top[2]
let rail_cold_mhz = rail[0]
let rail_room_mhz = rail[1]
let rail_hot_mhz = rail[2]
let i_cold_ua = current[0]
let i_room_ua = current[3]
let i_hot_ua = current[6]
let unit_cold_ua = unit[0]
let unit_room_ua = unit[1]
let unit_hot_ua = unit[2]
let rail34_cold_mhz = limit_34[0]
let rail34_room_mhz = limit_34[1]
let rail34_hot_mhz = limit_34[2]
let drift_pct = 100*(vecmax(mid) - vecmin(mid))/(vecmax(mid) + vecmin(mid))
let rail_ratio = vecmax(rail/top)
print f_cold_mhz f_room_mhz f_hot_mhz drift_pct
print top_cold_mhz top_room_mhz top_hot_mhz rail_cold_mhz rail_room_mhz rail_hot_mhz rail_ratio
print i_cold_ua i_room_ua i_hot_ua unit_cold_ua unit_room_ua unit_hot_ua
print rail34_cold_mhz rail34_room_mhz rail34_hot_mhz

if drift_pct > 5
  echo "drift_tb: mid-window frequency moves more than 5 % about its centre"
  let failures = failures + 1
end
if rail_ratio > 1.35
  echo "drift_tb: railed control runs more than 1.35 times the window top"
  let failures = failures + 1
end
if failures > 0
  quit 1
end
quit 0
.endc
.end
