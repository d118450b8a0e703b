* ring_tb: start from the latched state 0101, then frequency and quadrature at band code 22 and vctrl 0.85 V

.include $SIGNOFF_HEADER
.include spice/bias.sp
.include spice/v2i.sp
.include spice/ring.sp
.include spice/outbuf.sp

* supplies
Vground vss 0 0
Vsupply vdd vss {vdd}

* control and band code 22 (b1, b2, b4)
Vcontrol control vss {0.85*vdd/1.8}
Rcontrol control vctrl 1k
Vhigh high vss {vdd}
Rb0 vss b0 1k
Rb1 high b1 1k
Rb2 high b2 1k
Rb3 vss b3 1k
Rb4 high b4 1k
Rb5 vss b5 1k

* oscillator
Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias
Xv2i vctrl nbias pbias vdd vss v2i
Xring pbias b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 vdd vss ring
Cw_pbias pbias vss 10f  $ about 100 um from v2i to the head array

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

* latched start, no oscillating initial condition
.ic v(p0)=0 v(p90)={vdd} v(p180)=0 v(p270)={vdd}

.options method=trap
.control
set num_threads=1
tran 8p 40n 0 8p
meas tran mid avg v(p0) from=25n to=40n
let level = mid
* a failed meas keeps the old value, so start from an impossible one
let rise_a = -1
let rise_b = -1
let rise_90 = -1
meas tran rise_a when v(p0)=level rise=1 from=25n
meas tran rise_b when v(p0)=level rise=6 from=25n
meas tran rise_90 when v(p90)=level rise=1 from=rise_a
meas tran core avg v(xring.vcore) from=25n to=40n
meas tran supply avg i(vsupply) from=25n to=40n
if ( rise_a < 0 ) or ( rise_b < 0 ) or ( rise_90 < 0 )
  echo "ring_tb: no oscillation after a latched start"
  quit 1
end
let frequency_mhz = 5 / (rise_b - rise_a) / 1e6
let gap_deg = (rise_90 - rise_a) * frequency_mhz * 1e6 * 360
print frequency_mhz gap_deg core
if ( frequency_mhz < 450 ) or ( frequency_mhz > 1100 ) or ( gap_deg < 80 ) or ( gap_deg > 100 )
  echo "ring_tb: out of range"
  quit 1
end
quit 0
.endc
.end
