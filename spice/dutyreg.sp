* dutyreg: average-voltage duty-cycle integrator for one outbuf

.subckt dutyreg out vadj nbias vdd vss

* output average
XRavg out avg vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ about 100 kohm, with 0.2 pF a 20 ns pole, a few times faster than the loop
XCavg avg vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 0.11 pF; the larger sense gate brings the node near 0.2 pF; ripple near 60 mV pp at 400 MHz, which the integrator removes
Cw_avg avg vss 2f $ 20 um

* half-supply reference
* Every mV between half and the output's average is 0.1 degree on the output's rising edge, so the two legs
* are wide and long: at w=1.41 and l=264 the kit's mismatch figure for them gives about 1.5 mV rms at half.
XRtop vdd half vss sky130_fd_pr__res_xhigh_po_1p41 l=263.6 $ about 400 kohm, 2.2 uA of divider current; four times the area of w=0.69 l=129 halves the mismatch
XRbottom half vss vss sky130_fd_pr__res_xhigh_po_1p41 l=263.6 $ equal to the top leg
XChalf half vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the reference against supply steps and gate kickback
Cw_half half vss 2f $ 20 um

* integrator
* the reference drives the diode side, so vadj falls when the output spends too long high
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit, 5 uA
XMref mirror half tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold leaves the tail about 0.22 V at a 0.9 V input; three times the area of w=2 l=4 for offset
XMsense vadj avg tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the reference side
XMload mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt puts the diode node near vadj; long for gain, large for offset
XMout vadj mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the diode
XCint vadj vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.15 pF, loop settles to 1% within 200 ns at tt without overshoot
Cw_tail tail vss 1f $ 10 um
Cw_mirror mirror vss 1f $ 10 um

.ends dutyreg
