* ring_tb: quadrature settling after a latched start, lowest band at vref_lo, buffers as loads

.include $SIGNOFF_HEADER
.include spice/bias.sp
.include spice/v2i.sp
.include spice/ring.sp
.include spice/outbuf.sp

* supplies
Vground vss 0 0
Vsupply vdd vss {vdd}

* control at the bottom of the window, band code 30 (b1 to b4)
Rcontrol vref_lo vctrl 1k
Cw_vctrl vctrl vss 5f  $ about 50 um from the loop filter
Vhigh high vss {vdd}
Rb0 vss b0 1k
Rb1 high b1 1k
Rb2 high b2 1k
Rb3 high b3 1k
Rb4 high b4 1k
Rb5 vss b5 1k

* oscillator
Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias
Xv2i vctrl nbias pbias vdd vss v2i
Xring pbias b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 vdd vss ring
Cw_pbias pbias vss 15f  $ about 150 um from v2i along the head array

* buffers as loads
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

* latched start, no oscillating initial condition
.ic v(p0)=0 v(p90)={vdd} v(p180)=0 v(p270)={vdd}

.options method=trap
.control
set num_threads=1
* 10 ps is about 240 steps a cycle. Against 5 ps it moved no gap by more than 0.002 degrees and the
* decay by 7 ps.
tran 10p 60n 0 10p

* slicing levels
* Every node is sliced at the middle of its own swing over the last 10 ns.
let level_0 = -1
let level_90 = -1
let level_180 = -1
let level_270 = -1
meas tran high_0 max v(p0) from=50n to=60n
meas tran low_0 min v(p0) from=50n to=60n
meas tran high_90 max v(p90) from=50n to=60n
meas tran low_90 min v(p90) from=50n to=60n
meas tran high_180 max v(p180) from=50n to=60n
meas tran low_180 min v(p180) from=50n to=60n
meas tran high_270 max v(p270) from=50n to=60n
meas tran low_270 min v(p270) from=50n to=60n
let level_0 = (high_0 + low_0) / 2
let level_90 = (high_90 + low_90) / 2
let level_180 = (high_180 + low_180) / 2
let level_270 = (high_270 + low_270) / 2
if ( high_0 - low_0 < 0.3 ) or ( high_90 - low_90 < 0.3 ) or ( high_180 - low_180 < 0.3 ) or ( high_270 - low_270 < 0.3 )
  echo "ring_tb: a node does not swing"
  quit 1
end

* gaps cycle by cycle
* A cycle runs from one rising edge of p0 to the next. The decay time is the start of the first cycle
* from which on every gap stays within 1 degree of 90.
let cycles = 20
let decay_ns = -1
let worst_offset = -1
let cycle = 1
while cycle <= cycles
  let edge_0 = -1
  let edge_90 = -1
  let edge_180 = -1
  let edge_270 = -1
  let edge_next = -1
  let next = cycle + 1
  meas tran edge_0 when v(p0)=$&level_0 rise=$&cycle
  meas tran edge_next when v(p0)=$&level_0 rise=$&next
  meas tran edge_90 when v(p90)=$&level_90 rise=1 from=$&edge_0
  meas tran edge_180 when v(p180)=$&level_180 rise=1 from=$&edge_0
  meas tran edge_270 when v(p270)=$&level_270 rise=1 from=$&edge_0
  if ( edge_0 < 0 ) or ( edge_next < 0 ) or ( edge_90 < 0 ) or ( edge_180 < 0 ) or ( edge_270 < 0 )
    echo "ring_tb: an edge of cycle $&cycle is missing"
    quit 1
  end
  let period = edge_next - edge_0
  let gap_0_90 = (edge_90 - edge_0) / period * 360
  let gap_90_180 = (edge_180 - edge_90) / period * 360
  let gap_180_270 = (edge_270 - edge_180) / period * 360
  let gap_270_0 = 360 - (edge_270 - edge_0) / period * 360
  let worst_offset = abs(gap_0_90 - 90)
  if abs(gap_90_180 - 90) > worst_offset
    let worst_offset = abs(gap_90_180 - 90)
  end
  if abs(gap_180_270 - 90) > worst_offset
    let worst_offset = abs(gap_180_270 - 90)
  end
  if abs(gap_270_0 - 90) > worst_offset
    let worst_offset = abs(gap_270_0 - 90)
  end
  if worst_offset > 1
    let decay_ns = -1
  end
  if ( worst_offset <= 1 ) and ( decay_ns < 0 )
    let decay_ns = edge_0 * 1e9
  end
  let cycle = cycle + 1
end

* figures of the last cycle
let frequency_mhz = 1e-6 / period
let core_v = -1
meas tran core_v avg v(xring.vcore) from=50n to=60n
echo "frequency_mhz = $&frequency_mhz"
echo "gap_0_90_deg = $&gap_0_90"
echo "gap_90_180_deg = $&gap_90_180"
echo "gap_180_270_deg = $&gap_180_270"
echo "gap_270_0_deg = $&gap_270_0"
echo "gap_offset_deg = $&worst_offset"
echo "decay_ns = $&decay_ns"
if ( decay_ns < 0 ) or ( core_v < 0 )
  echo "ring_tb: the gaps did not settle within 1 degree"
  quit 1
end
if ( frequency_mhz < 300 ) or ( frequency_mhz > 600 ) or ( worst_offset > 0.5 ) or ( decay_ns > 15 )
  echo "ring_tb: out of range"
  quit 1
end
quit 0
.endc
.end
