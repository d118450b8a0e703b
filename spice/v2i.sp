* v2i: control voltage to head-source gate, fixed part plus a limited linear part, both falling when hot

.subckt v2i vctrl nbias pbias vdd vss

* diode of head-source units
* Thirty-two units take the converter's current, so each carries 1/32 of it, and a ring head unit of twice the
* width 1/16. Four times the units and the current of an eight-unit diode cut the diode's share of the head's
* noise by four.
Xdiode0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half of the ring's head unit
Xdiode1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode8 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode9 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode10 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode11 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode12 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode13 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode14 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode15 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode16 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode17 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode18 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode19 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode20 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode21 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode22 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode23 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode24 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode25 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode26 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode27 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode28 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode29 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode30 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0
Xdiode31 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of diode0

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
Xunit0 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the 5 uA unit device of the limit
Xunit1 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of unit0, two take the 10 uA

* fixed part reference
* The fixed part copies a reference of its own through a low-pass filter. Its 16 copies of the unit feed
* 17 reference units, so the 28 fixed units carry 26.4 unit currents, about 0.4% under the old fixed part,
* which keeps the band rule's codes. The reference's 80 uA then finish charging the filter once the unit is up.
Xfixed_copy0 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy1 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy2 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy3 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy4 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy5 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy6 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy7 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy8 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy9 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy10 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy11 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy12 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy13 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy14 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_copy15 fixed_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of mirror0
Xfixed_ref0 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, so its flicker noise and gm per current are low; the fixed units match it
Xfixed_ref1 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref2 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref3 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref4 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref5 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref6 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref7 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref8 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref9 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref10 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref11 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref12 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref13 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref14 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref15 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0
Xfixed_ref16 fixed_ref fixed_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed_ref0

* fixed part filter
* Bypass shorts the filter from a supply step until settle rises a few microseconds after the unit is up,
* so the running filter starts from a settled gate. While start is high, precharge lifts the reference and
* the filter close to their running level, since the copies alone took 400 ns at ss. Start
* is buffered, because its pull-up is kept under 0.5 uA and can't charge the followers' gates quickly.
XRfilter1 fixed_ref filter1 vss sky130_fd_pr__res_high_po_0p35 l=540  $ one of twelve segments, about 6 Mohm in all; high_po, since the xhigh_po body is noiseless in the models
XRfilter2 filter1 filter2 vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XRfilter3 filter2 filter3 vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XRfilter4 filter3 filter4 vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XRfilter5 filter4 filter5 vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XRfilter6 filter5 filter6 vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XRfilter7 filter6 filter7 vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XRfilter8 filter7 filter8 vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XRfilter9 filter8 filter9 vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XRfilter10 filter9 filter10 vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XRfilter11 filter10 filter11 vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XRfilter12 filter11 fixed_gate vss sky130_fd_pr__res_high_po_0p35 l=540  $ filter segment
XCfilter1 fixed_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ one of four, about 1.9 pF each; with the fixed gates about 12 pF, so the corner is near 2 kHz
XCfilter2 fixed_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ filter capacitor
XCfilter3 fixed_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ filter capacitor
XCfilter4 fixed_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ filter capacitor
Xbypass fixed_ref settle fixed_gate vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ lvt, so it conducts with its source near 1.1 V and its gate at vss at ss and -40 C
Xprecharge_ref vdd precharge fixed_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ follower, lifts the reference to about a threshold under vdd before the unit is up
Xprecharge_gate vdd precharge fixed_gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the same for the filter side, where bypass conducts little below 0.8 V
Xstart_buffer_p1 start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic device, so start keeps its light load
Xstart_buffer_n1 start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic device
Xstart_buffer_p2 precharge start_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the two followers
Xstart_buffer_n2 precharge start_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds them off while running
Xsettle_pull settle mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 0.2 uA from the mirror, so settle passes 0.7 V and bypass opens about 3.5 us after the unit is up
Xsettle_reset settle start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds settle low while the unit is down
XCsettle settle vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF

* fixed part
Xfixed0 pbias fixed_gate fixed_source0 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one of 28 copies of fixed_ref, the fixed part that sets the bottom of the window
Xfixed1 pbias fixed_gate fixed_source1 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed2 pbias fixed_gate fixed_source2 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed3 pbias fixed_gate fixed_source3 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed4 pbias fixed_gate fixed_source4 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed5 pbias fixed_gate fixed_source5 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed6 pbias fixed_gate fixed_source6 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed7 pbias fixed_gate fixed_source7 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed8 pbias fixed_gate fixed_source8 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed9 pbias fixed_gate fixed_source9 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed10 pbias fixed_gate fixed_source10 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed11 pbias fixed_gate fixed_source11 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed12 pbias fixed_gate fixed_source12 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed13 pbias fixed_gate fixed_source13 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed14 pbias fixed_gate fixed_source14 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed15 pbias fixed_gate fixed_source15 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed16 pbias fixed_gate fixed_source16 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed17 pbias fixed_gate fixed_source17 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed18 pbias fixed_gate fixed_source18 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed19 pbias fixed_gate fixed_source19 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed20 pbias fixed_gate fixed_source20 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed21 pbias fixed_gate fixed_source21 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed22 pbias fixed_gate fixed_source22 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed23 pbias fixed_gate fixed_source23 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed24 pbias fixed_gate fixed_source24 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed25 pbias fixed_gate fixed_source25 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed26 pbias fixed_gate fixed_source26 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
Xfixed27 pbias fixed_gate fixed_source27 vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of fixed0
XRsource0 fixed_source0 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ about 1.3 kohm; its 5 to 7 mV take 3.6% off when cold and 1.8% when hot, the slope that the short units had from their drain offset
XRsource1 fixed_source1 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource2 fixed_source2 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource3 fixed_source3 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource4 fixed_source4 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource5 fixed_source5 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource6 fixed_source6 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource7 fixed_source7 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource8 fixed_source8 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource9 fixed_source9 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource10 fixed_source10 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource11 fixed_source11 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource12 fixed_source12 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource13 fixed_source13 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource14 fixed_source14 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource15 fixed_source15 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource16 fixed_source16 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource17 fixed_source17 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource18 fixed_source18 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource19 fixed_source19 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource20 fixed_source20 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource21 fixed_source21 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource22 fixed_source22 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource23 fixed_source23 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource24 fixed_source24 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource25 fixed_source25 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource26 fixed_source26 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0
XRsource27 fixed_source27 vss vss sky130_fd_pr__res_high_po_0p69 l=1.85  $ copy of Rsource0

* linear part
Xcontrol0 pbias vctrl degen vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ low threshold so it conducts from the bottom of the window; wide so the slope is set by Rdegen
Xcontrol1 pbias vctrl degen vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ copy of control0
Xcontrol2 pbias vctrl degen vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ copy of control0
Xcontrol3 pbias vctrl degen vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ copy of control0
XRdegen0 degen degen_poly vss sky130_fd_pr__res_generic_nd w=0.42 l=11  $ n-diffusion half of about 6 kohm; its rise when hot offsets the control device's falling threshold
XRdegen1 degen degen_poly vss sky130_fd_pr__res_generic_nd w=0.42 l=11  $ copy of Rdegen0, four in parallel
XRdegen2 degen degen_poly vss sky130_fd_pr__res_generic_nd w=0.42 l=11  $ copy of Rdegen0, four in parallel
XRdegen3 degen degen_poly vss sky130_fd_pr__res_generic_nd w=0.42 l=11  $ copy of Rdegen0, four in parallel
XRdegen_poly0 degen_poly limit vss sky130_fd_pr__res_high_po_0p35 l=2.9  $ poly half, sets the linear part near 280 uA/V with the n-diffusion halves
XRdegen_poly1 degen_poly limit vss sky130_fd_pr__res_high_po_0p35 l=2.9  $ copy of Rdegen_poly0, four in parallel
XRdegen_poly2 degen_poly limit vss sky130_fd_pr__res_high_po_0p35 l=2.9  $ copy of Rdegen_poly0, four in parallel
XRdegen_poly3 degen_poly limit vss sky130_fd_pr__res_high_po_0p35 l=2.9  $ copy of Rdegen_poly0, four in parallel

* current limit
Xlimit0 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit copy, 52 x 5 uA caps the linear part for a railed vctrl; 14 units in every 13 let ss at -40 C reach 1.36 times the window top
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
Xlimit13 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit14 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit15 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit16 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit17 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit18 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit19 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit20 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit21 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit22 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit23 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit24 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit25 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit26 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit27 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit28 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit29 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit30 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit31 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit32 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit33 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit34 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit35 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit36 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit37 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit38 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit39 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit40 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit41 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit42 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit43 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit44 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit45 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit46 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit47 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit48 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit49 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit50 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0
Xlimit51 limit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of limit0

* wire loads
Cw_degen degen vss 3f  $ about 30 um across the four control devices
Cw_degen_poly degen_poly vss 1f  $ about 10 um
Cw_limit limit vss 10f  $ about 100 um across the limit units
Cw_sense_gate sense_gate vss 2f  $ about 20 um
Cw_start start vss 1f  $ about 10 um
Cw_sense_drain sense_drain vss 1f  $ about 10 um
Cw_mirror mirror vss 6f  $ about 60 um across the mirror and copies
Cw_unit unit vss 10f  $ about 100 um along the limit units
Cw_fixed_ref fixed_ref vss 4f  $ about 40 um across the reference units
Cw_fixed_gate fixed_gate vss 4f  $ about 40 um along the fixed units
Cw_settle settle vss 1f  $ about 10 um
Cw_start_b start_b vss 1f  $ about 10 um
Cw_precharge precharge vss 2f  $ about 20 um to the two followers
Cw_fixed_source0 fixed_source0 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source1 fixed_source1 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source2 fixed_source2 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source3 fixed_source3 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source4 fixed_source4 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source5 fixed_source5 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source6 fixed_source6 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source7 fixed_source7 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source8 fixed_source8 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source9 fixed_source9 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source10 fixed_source10 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source11 fixed_source11 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source12 fixed_source12 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source13 fixed_source13 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source14 fixed_source14 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source15 fixed_source15 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source16 fixed_source16 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source17 fixed_source17 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source18 fixed_source18 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source19 fixed_source19 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source20 fixed_source20 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source21 fixed_source21 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source22 fixed_source22 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source23 fixed_source23 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source24 fixed_source24 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source25 fixed_source25 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source26 fixed_source26 vss 0.5f  $ about 5 um from unit to resistor
Cw_fixed_source27 fixed_source27 vss 0.5f  $ about 5 um from unit to resistor
Cw_filter1 filter1 vss 1f  $ about 10 um between segments
Cw_filter2 filter2 vss 1f  $ about 10 um between segments
Cw_filter3 filter3 vss 1f  $ about 10 um between segments
Cw_filter4 filter4 vss 1f  $ about 10 um between segments
Cw_filter5 filter5 vss 1f  $ about 10 um between segments
Cw_filter6 filter6 vss 1f  $ about 10 um between segments
Cw_filter7 filter7 vss 1f  $ about 10 um between segments
Cw_filter8 filter8 vss 1f  $ about 10 um between segments
Cw_filter9 filter9 vss 1f  $ about 10 um between segments
Cw_filter10 filter10 vss 1f  $ about 10 um between segments
Cw_filter11 filter11 vss 1f  $ about 10 um between segments

.ends v2i
