* mmd_tb: divider and retime at 800 MHz, ratio held at 5, then 16, then 20

.include $SIGNOFF_HEADER
.include spice/tspc23.sp
.include spice/retime.sp
.include spice/mmd.sp

.param period=1.25n

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 800 MHz clock from 50 ps source edges through two kit inverters
Vclock clock_source 0 pulse(0 {vdd} 0.2n 50p 50p {period/2-50p} {period})
XDp1 clock_b clock_source vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDn1 clock_b clock_source vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp2 clk clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XDn2 clk clock_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ratio 5 (00101), 16 (10000) from 60 ns, 20 (10100) from 160 ns; sources are inverted by their drivers
Vr0 r0_b 0 pwl(0 0 60n 0 60.1n {vdd})
Vr1 r1_b 0 dc {vdd}
Vr2 r2_b 0 pwl(0 0 60n 0 60.1n {vdd} 160n {vdd} 160.1n 0)
Vr3 r3_b 0 dc {vdd}
Vr4 r4_b 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
XR0p r0 r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR0n r0 r0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1p r1 r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1n r1 r1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2p r2 r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2n r2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3p r3 r3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR3n r3 r3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4p r4 r4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR4n r4 r4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider and retime on the same clock
Xdivider clk r0 r1 r2 r3 r4 divided vdd vss mmd
Xretime divided clk fb_clk vdd vss retime

* fb_clk load: PFD and logic clock inputs
XLp fb_load fb_clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLn fb_load fb_clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_fb_clk fb_clk vss 10f

* ten steps a clk cycle, as in the divider bench; against 25 ps no ratio moved
.tran 125p 260n

.control
set num_threads=1
run

* one interval well inside each hold
let half = v(vdd)[0] / 2
let interval5 = -1
let interval16 = -1
let interval20 = -1
meas tran interval5 trig v(fb_clk) val=$&half td=30n rise=1 targ v(fb_clk) val=$&half td=30n rise=2
meas tran interval16 trig v(fb_clk) val=$&half td=100n rise=1 targ v(fb_clk) val=$&half td=100n rise=2
meas tran interval20 trig v(fb_clk) val=$&half td=205n rise=1 targ v(fb_clk) val=$&half td=205n rise=2

* a failed measure leaves its preset value
if (interval5 lt 0) or (interval16 lt 0) or (interval20 lt 0)
  echo "mmd_tb: a measure failed"
  quit 1
end

let ratio5 = interval5 / 1.25n
let ratio16 = interval16 / 1.25n
let ratio20 = interval20 / 1.25n
print ratio5 ratio16 ratio20
let ratio_errors = (abs(ratio5 - 5) gt 0.05) + (abs(ratio16 - 16) gt 0.05) + (abs(ratio20 - 20) gt 0.05)
print ratio_errors
if ratio_errors gt 0
  echo "mmd_tb: FAIL"
  quit 1
end
echo "mmd_tb: pass"
quit 0
.endc

.end
