* v2i: control voltage to head-source gate, fixed part from nbias plus a limited linear part

.subckt v2i vctrl nbias pbias vdd vss

* diode of head-source units
Xdiode0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of the ring's head unit, so the ring carries 1/8 of this current per unit
Xdiode1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of diode0, eight units set the head current at 1/8 of the converter's
Xdiode2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of diode0, eight units set the head current at 1/8 of the converter's
Xdiode3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of diode0, eight units set the head current at 1/8 of the converter's
Xdiode4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of diode0, eight units set the head current at 1/8 of the converter's
Xdiode5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of diode0, eight units set the head current at 1/8 of the converter's
Xdiode6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of diode0, eight units set the head current at 1/8 of the converter's
Xdiode7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of diode0, eight units set the head current at 1/8 of the converter's

* fixed part
Xfixed0 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 6 x 5 uA is the fixed part that sets the bottom of the window
Xfixed1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed3 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed4 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed5 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0

* linear part
Xcontrol pbias vctrl degen vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ low threshold so it conducts from the bottom of the window; wide so the slope is set by Rdegen
XRdegen degen limit vss sky130_fd_pr__res_xhigh_po_0p35 l=1.0  $ about 6 kohm, sets the linear part near 70 uA/V

* current limit
Xlimit0 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 15 x 5 uA caps the linear part for a railed vctrl
Xlimit1 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit2 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit3 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit4 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit5 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit6 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit7 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit8 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit9 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit10 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit11 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit12 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit13 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit14 limit nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0

* wire loads
Cw_degen degen vss 1f  $ about 10 um
Cw_limit limit vss 3f  $ about 30 um across the limit units

.ends v2i
