* mmd: multi-modulus divider, four tspc23 cells with range extension, ratio 4 to 31

* Ratio timing. The ratio register loads r[4:0] on the rising edge of out, one clk cycle before fb_clk rises
* at retime's q. At 800 MHz out rises 1.09 to 1.17 ns before fb_clk at tt, ss and ff, and each bit passes an
* inverter before its register, so r[4:0] must hold still from one clk cycle plus 0.3 ns to one clk cycle
* minus 0.2 ns before that edge (1.55 ns to 1.05 ns at 800 MHz). A modulator clocked by fb_clk therefore has
* N - 1 clk cycles less 0.3 ns to settle, 4.7 ns at ratio 5 and 800 MHz. A ratio that settles after fb_clk
* edge k sets the interval from edge k+2 to edge k+3.

* A single step from the 4 to 7 range straight into the 16 to 31 range gives one wrong interval, because the
* last cell stays frozen while the third one is parked. Modulator steps never span that far.

.subckt mmd clk r0 r1 r2 r3 r4 out vdd vss

* divider chain, fastest cell first
Xcell0 clk q0 mod1 last p0 vdd vdd vss tspc23
Xcell1 q0 q1 mod2 spare1 p1 vdd vdd vss tspc23
Xcell2 q1 q2 mod3 spare2 p2 en2 vdd vss tspc23
Xcell3 q2 q3 vdd mod3 p3 en3 vdd vss tspc23

* modulus registers one clock up
* Cells 0 and 1 take their modulus input from a register clocked by their own input clock, not from the
* next cell's modulus output. Each register samples its input at every edge, and its input only changes
* after the clock edge that starts the next cell's cycle, so it holds the value that next cell would
* have registered, one output delay earlier. Cell 0 then gets its modulus one register delay after clk
* instead of two cell delays.
XMPK1 k1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand input gate, q1 and mod2
XMPK2 k1 mod2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand input gate, q1 and mod2
XMPK3 x1 clk k1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-up with clk
XMNK1 x1 q1 k2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-down, doubled width
XMNK2 k2 mod2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-down, doubled width
XMPK4 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges y1 within half a 1.8 GHz cycle
XMNK3 y1 x1 k3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, doubled width
XMNK4 k3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, doubled width
XMPK5 z1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises z1 against the output inverter
XMNK5 z1 clk k4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, matched to MPK5
XMNK6 k4 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, matched to MPK5
XMPK6 mod1 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives cell 0, about 6 fF
XMNK7 mod1 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the p width
XMPK7 z1 mod1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate
XMNK8 z1 mod1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate

* mod2 = not en2 or (q2 and mod3), on q0
XMPL1 l1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up, q2 or mod3
XMPL2 l1 mod3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up, q2 or mod3
XMPL3 l2 en2_b l1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up
XMPL4 x2 q0 l2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up
XMNL1 x2 en2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parked branch, static
XMNL2 x2 q2 l3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-down, doubled width
XMNL3 l3 mod3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-down, doubled width
XMPL5 y2 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges y2
XMNL4 y2 x2 l4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, doubled width
XMNL5 l4 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, doubled width
XMPL6 z2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises z2 against the output inverter and keeper
XMNL6 z2 q0 l5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, matched to MPL6
XMNL7 l5 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, matched to MPL6
XMPL7 mod2 z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives cell 1 and the mod1 nand, about 8 fF
XMNL8 mod2 z2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the p width
XMPL8 z2 mod2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate
XMNL9 z2 mod2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate

* output buffer
* Cell 0's own modulus output rises at the clk edge where cell 0 makes the last swallow decision of the
* cycle, so it marks the cycle's end in place of a separate output register. It is high for one clk cycle.
XMPB1 out_b last vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fanout of three into the output stage
XMNB1 out_b last vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half the p width
XMPB2 out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives retime and seven register clocks, about 45 fF
XMNB2 out out_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half the p width

* ratio register, loaded on out
* Each register stores the complement of its bit. A register at rest after power-up, or in an operating
* point solved with the divider clock still, holds q high, and this way round that reads as ratio 4 with
* cells 2 and 3 parked: the shortest count, and a state the chain reaches in normal use.
XMPI0 rb0 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
XMNI0 rb0 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
Xratio0 rb0 out pb0 vdd vss retime
XMPI1 rb1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
XMNI1 rb1 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
Xratio1 rb1 out pb1 vdd vss retime
XMPI2 rb2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
XMNI2 rb2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
Xratio2 rb2 out pb2 vdd vss retime
XMPI3 rb3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
XMNI3 rb3 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
Xratio3 rb3 out pb3 vdd vss retime
XMPI4 rb4 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
XMNI4 rb4 r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
Xratio4 rb4 out pb4 vdd vss retime
XMPP0 p0 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the cell and 30 um, about 6 fF
XMNP0 p0 pb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the p width
XMPP1 p1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the cell and 30 um, about 6 fF
XMNP1 p1 pb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the p width
XMPP2 p2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the cell and 30 um, about 6 fF
XMNP2 p2 pb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the p width
XMPP3 p3 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the cell and 30 um, about 6 fF
XMNP3 p3 pb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the p width

* Cell enables are delayed by one more divider cycle than the program bits, so that a cell joins or leaves
* the chain at the boundary of the cycle whose swallows it has already counted.
XMPO1 range pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
XMPO2 range pb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
XMNO1 range pb3 o1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-down of a static nand
XMNO2 o1 pb4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-down of a static nand
XMPO3 range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
XMNO3 range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
Xenable2 range_b out en2_b vdd vss retime
Xenable3 pb4 out en3_b vdd vss retime
XMPE1 en2 en2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives cell 2 and 30 um, about 7 fF
XMNE1 en2 en2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the p width
XMPE2 en3 en3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives cell 3 and 30 um, about 7 fF
XMNE2 en3 en3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the p width

* wire loads
Cw_q0 q0 vss 2.0f $ 20 um, cell 0 to cell 1 and the mod2 register
Cw_q1 q1 vss 2.0f $ 20 um, cell 1 to cell 2 and the mod1 register
Cw_q2 q2 vss 1.5f $ 15 um, cell 2 to cell 3
Cw_clk clk vss 2.0f $ 20 um, pin to cell 0 and the mod1 register
Cw_out out vss 4.0f $ 40 um, to retime and the seven register clocks
Cw_q3 q3 vss 0.2f $ 2 um, stub
Cw_last last vss 0.5f $ 5 um, cell 0 to the output buffer
Cw_out_b out_b vss 0.3f $ 3 um on met1
Cw_spare1 spare1 vss 0.2f $ 2 um, stub
Cw_spare2 spare2 vss 0.2f $ 2 um, stub
Cw_mod1 mod1 vss 1.5f $ 15 um, register to cell 0
Cw_mod2 mod2 vss 2.0f $ 20 um, register to cell 1 and the mod1 register
Cw_x1 x1 vss 0.3f $ 3 um on met1
Cw_y1 y1 vss 0.3f $ 3 um on met1
Cw_z1 z1 vss 0.3f $ 3 um on met1
Cw_x2 x2 vss 0.3f $ 3 um on met1
Cw_y2 y2 vss 0.3f $ 3 um on met1
Cw_z2 z2 vss 0.3f $ 3 um on met1
Cw_en2_b en2_b vss 0.5f $ 5 um on met1
Cw_mod3 mod3 vss 1.5f $ 15 um, cell 3 to cell 2
Cw_p0 p0 vss 3.0f $ 30 um, register to cell 0
Cw_p1 p1 vss 3.0f $ 30 um, register to cell 1
Cw_p2 p2 vss 3.0f $ 30 um, register to cell 2
Cw_p3 p3 vss 3.0f $ 30 um, register to cell 3
Cw_pb4 pb4 vss 2.0f $ 20 um, register to the nand and the enable register
Cw_range range vss 0.3f $ 3 um, local
Cw_range_b range_b vss 1.0f $ 10 um, to the enable register
Cw_en2 en2 vss 3.0f $ 30 um, enable register to cell 2
Cw_en3 en3 vss 3.0f $ 30 um, enable register to cell 3

Cw_rb0 rb0 vss 0.3f $ 3 um, local
Cw_rb1 rb1 vss 0.3f $ 3 um, local
Cw_rb2 rb2 vss 0.3f $ 3 um, local
Cw_rb3 rb3 vss 0.3f $ 3 um, local
Cw_rb4 rb4 vss 0.3f $ 3 um, local
Cw_pb0 pb0 vss 0.3f $ 3 um, local
Cw_pb1 pb1 vss 0.3f $ 3 um, local
Cw_pb2 pb2 vss 0.3f $ 3 um, local
Cw_pb3 pb3 vss 0.3f $ 3 um, to the inverter and the nand
Cw_o1 o1 vss 0.1f $ 1 um, local
Cw_en3_b en3_b vss 0.3f $ 3 um, local

.ends mmd
