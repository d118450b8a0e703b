* v2i: control voltage to head-source gate, fixed part plus a limited linear part, both falling when hot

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

* falling unit current
* The sense device's Vgs sits across Rref, so the unit falls about 31% from -40 to 125 C, which cancels the
* ring's own rise at a fixed head current. The loop has a zero-current state, so kick pulls the mirror gates
* down from the first nanoseconds of a supply ramp, until the local unit is up and start_sense holds start low.
Xsense sense_drain sense_gate vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ wide, so it runs in weak inversion, where its Vgs falls fastest when hot; at w=32 the lowest band still rose 9% from -40 to 125 C at ff
Xfollower mirror sense_drain sense_gate vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt and wide, so its gate stays 0.3 V below vdd at ss and -40 C despite its raised source
XRref sense_gate vss vss sky130_fd_pr__res_generic_nd w=0.42 l=204  $ about 57 kohm, 10 uA at 27 C with the wider sense device; n-diffusion rises 26% from -40 to 125 C, which adds to the Vgs fall
Xmirror0 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide, so it drops under 0.9 V at ss and -40 C
Xmirror1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfeed0 sense_drain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1:1, the sense device carries the resistor's current
Xfeed1 sense_drain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of feed0
Xstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ narrow and long, under 0.5 uA so the running unit holds start low
Xstart_sense start unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sinks tens of uA once the unit is up, far above the pull-up
Xkick mirror start sense_gate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ needs no nbias, so the unit is up before the beta multiplier; off with its gate under its source once running
XCmirror mirror vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 0.2 pF, keeps the loop's dominant pole at the mirror gates
Xcopy0 unit mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xcopy1 unit mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xunit0 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the 5 uA unit device of the fixed and limit parts
Xunit1 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of unit0, two take the 10 uA

* fixed part
Xfixed0 pbias unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit copy, 6 x 5 uA is the fixed part that sets the bottom of the window
Xfixed1 pbias unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed2 pbias unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed3 pbias unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed4 pbias unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed5 pbias unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0

* linear part
Xcontrol pbias vctrl degen vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ low threshold so it conducts from the bottom of the window; wide so the slope is set by Rdegen
XRdegen degen degen_poly vss sky130_fd_pr__res_generic_nd w=0.42 l=11  $ n-diffusion half of about 6 kohm; its rise when hot offsets the control device's falling threshold
XRdegen_poly degen_poly limit vss sky130_fd_pr__res_high_po_0p35 l=2.9  $ poly half, sets the linear part near 70 uA/V with XRdegen

* current limit
Xlimit0 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit copy, 13 x 5 uA caps the linear part for a railed vctrl; with 14 the falling unit let ss at -40 C reach 1.36 times the window top
Xlimit1 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit2 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit3 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit4 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit5 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit6 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit7 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit8 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit9 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit10 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit11 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit12 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0

* wire loads
Cw_degen degen vss 1f  $ about 10 um
Cw_degen_poly degen_poly vss 1f  $ about 10 um
Cw_limit limit vss 3f  $ about 30 um across the limit units
Cw_sense_gate sense_gate vss 2f  $ about 20 um
Cw_start start vss 1f  $ about 10 um
Cw_sense_drain sense_drain vss 1f  $ about 10 um
Cw_mirror mirror vss 2f  $ about 20 um across the mirror and copies
Cw_unit unit vss 4f  $ about 40 um along the fixed and limit units

.ends v2i
