* outbuf: AC-coupled ring tap to rail-to-rail clock, with divider tap

.subckt outbuf in out tap vadj vdd vss

* coupling
* The bottom plate faces the gate. Its parasitic then reaches the ring only through the capacitor, which
* takes a third off its load on the ring node, for a little less coupled swing.
Xcc in gate sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 144 fF, several times the gate's own load, yet only about 28 fF seen by the ring
Cw_ccbottom gate vss 5f $ bottom plate to substrate, 72 um^2 of met3 plus 15 um feed to the first stage

* first stage, self biased
* vadj pulls the gate through a quarter of the self-bias resistance, so the regulator moves the operating point by 80% of its own swing
* Its average delay passes every regulator and sets the gaps: at w=1 its mismatch alone moved one sample's
* gap by 3.2 degrees at 800 MHz, and at w=2 still 1.7 degrees. It is now w=4 behind twice the coupling
* capacitor, into a chain of twice the width, and the ring's own doubling carries the larger gate load.
XMn1 a gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, so the gate load stays low and the stage still squares the coupled swing
XMp1 a gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nmos for a trip point near vdd/2
* The self-bias and vadj resistors are drawn as runs of short segments. Each segment carries its own share of
* the poly's substrate capacitance, and the gate sees the near segments only: lumped as one device, half of
* the 90 um run would sit on the gate and slow the ring at its top code.
XRself1 gate self1 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.75 $ eight segments make about 200 kohm; with Radj about a 7 ns time constant on the doubled gate, as before, so the duty regulator's loop keeps its damping
XRself2 self1 self2 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.75 $ segment of Rself
XRself3 self2 self3 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.75 $ segment of Rself
XRself4 self3 self4 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.75 $ segment of Rself
XRself5 self4 self5 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.75 $ segment of Rself
XRself6 self5 self6 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.75 $ segment of Rself
XRself7 self6 self7 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.75 $ segment of Rself
XRself8 self7 a vss sky130_fd_pr__res_xhigh_po_0p35 l=3.75 $ segment of Rself
XRadj1 gate adj1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.875 $ four segments make about 50 kohm, a quarter of Rself as before, for the same duty range
XRadj2 adj1 adj2 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.875 $ segment of Radj
XRadj3 adj2 adj3 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.875 $ segment of Radj
XRadj4 adj3 vadj vss sky130_fd_pr__res_xhigh_po_0p35 l=1.875 $ segment of Radj
Cw_gate gate vss 1f $ 10 um
Cw_a a vss 1f $ 10 um

* restoring chain
* out and tap both follow in without inversion
XMn2 b a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the first stage, so the first stage switches fast; at w=1 its mismatch moved a gap by 0.7 degree
XMp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rise matched to fall
XMn3 c b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout of two
XMp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rise matched to fall
Cw_b b vss 1f $ 10 um
Cw_c c vss 1.5f $ 15 um, fans out to the driver and the tap

* output driver
XMn4 out c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout near 3 into clkbuf_16 plus 50 fF
XMp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rise matched to fall

* divider tap
XMn5 tap c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 to 25 fF of divider clock
XMp5 tap c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rise matched to fall

.ends outbuf
