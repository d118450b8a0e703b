* tspc23_tb: one cell dividing by 2, then by 3, then parked

.include $SIGNOFF_HEADER
.include spice/tspc23.sp

.param period=1.25n

* supply
Vdd vdd 0 {vdd}

* 800 MHz clock from 50 ps source edges through two kit inverters
Vclock clock_source 0 pulse(0 {vdd} 0.2n 50p 50p {period/2-50p} {period})
XDp1 clock_b clock_source vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDn1 clock_b clock_source vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp2 clk clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XDn2 clk clock_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Vss vss 0 0

* program bit high from 60 ns, enable low from 120 ns, each through a kit inverter
Vprogram program_b 0 pwl(0 {vdd} 60n {vdd} 60.2n 0)
XPp p program_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPn p program_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Venable enable_b 0 pwl(0 0 120n 0 120.2n {vdd})
XEp en enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEn en enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell under test, as the last cell of a chain (mod_in high)
Xcell clk out vdd mod_out p en vdd vss tspc23

* loads: the next cell's clock, and the mod_in gates of the faster cell
Xnext out next_out vdd next_mod vss vdd vdd vss tspc23
Xfaster clk faster_out mod_out faster_mod vss vdd vdd vss tspc23
Cw_out out vss 1.5f
Cw_mod_out mod_out vss 1.5f

* ten steps a clk cycle, as in the divider bench; against 10 ps no ratio moved and the parked levels
* moved by under 2 mV
.tran 125p 160n

.control
set num_threads=1
run

* divide by 2, divide by 3, then parked
let half = v(vdd)[0] / 2
let divide2 = -1
let divide3 = -1
let parked_out_max = -1
let parked_mod_min = -1
meas tran divide2 trig v(out) val=$&half rise=10 targ v(out) val=$&half rise=14
meas tran divide3 trig v(out) val=$&half td=75n rise=1 targ v(out) val=$&half td=75n rise=5
meas tran parked_out_max max v(out) from=130n to=160n
meas tran parked_mod_min min v(mod_out) from=130n to=160n

* a failed measure leaves its preset value
if (divide2 lt 0) or (divide3 lt 0) or (parked_out_max lt 0) or (parked_mod_min lt 0)
  echo "tspc23_tb: a measure failed"
  quit 1
end

let ratio_low = divide2 / (4 * 1.25n)
let ratio_high = divide3 / (4 * 1.25n)
print ratio_low ratio_high parked_out_max parked_mod_min

let ok = (abs(ratio_low - 2) lt 0.02) and (abs(ratio_high - 3) lt 0.02)
let ok = ok and (parked_out_max lt 0.2 * half) and (parked_mod_min gt 1.8 * half)
if ok eq 0
  echo "tspc23_tb: FAIL"
  quit 1
end
echo "tspc23_tb: pass"
quit 0
.endc

.end
