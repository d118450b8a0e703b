* mmd: multi-modulus divider, four tspc23 cells with range extension, ratio 4 to 31

* Ratio timing. The ratio register loads r[4:0] on the rising edge of out, one clk cycle before fb_clk rises
* at retime's q. At 800 MHz the capture aperture lies 1.39 to 1.25 ns before the rising edge of fb_clk at tt,
* ss and ff, so r[4:0] must hold still from one clk cycle plus 0.25 ns to one clk cycle minus 0.1 ns before
* that edge (1.5 ns to 1.15 ns at 800 MHz). A modulator clocked by fb_clk therefore has N - 1 clk cycles less
* 0.25 ns to settle, 4.75 ns at ratio 5 and 800 MHz. A ratio that settles after fb_clk edge k sets the interval
* from edge k+2 to edge k+3.

* A single step from the 4 to 7 range straight into the 16 to 31 range gives one wrong interval, because the
* last cell stays frozen while the third one is parked. Modulator steps never span that far.

.subckt mmd clk r0 r1 r2 r3 r4 out vdd vss

* divider chain, fastest cell first
Xcell0 clk q0 mod1 mod0 p0 vdd vdd vss tspc23
Xcell1 q0 q1 mod2 mod1 p1 vdd vdd vss tspc23
Xcell2 q1 q2 mod3 mod2 p2 en2 vdd vss tspc23
Xcell3 q2 q3 vdd mod3 p3 en3 vdd vss tspc23

* output register, the same flip-flop as retime
Xoutput mod1 clk out vdd vss retime

* ratio register, loaded on out
Xratio0 r0 out p0 vdd vss retime
Xratio1 r1 out p1 vdd vss retime
Xratio2 r2 out p2 vdd vss retime
Xratio3 r3 out p3 vdd vss retime
Xratio4 r4 out p4 vdd vss retime

* Cell enables are delayed by one more divider cycle than the program bits, so that a cell joins or leaves
* the chain at the boundary of the cycle whose swallows it has already counted.
XMPO1 o1 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-up of a static NOR
XMPO2 range_b p4 o1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-up of a static NOR
XMNO1 range_b p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum width
XMNO2 range_b p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum width
XMPO3 range range_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
XMNO3 range range_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
Xenable2 range out en2 vdd vss retime
Xenable3 p4 out en3 vdd vss retime

* wire loads
Cw_q0 q0 vss 1.5f $ 15 um, cell 0 to cell 1
Cw_q1 q1 vss 1.5f $ 15 um, cell 1 to cell 2
Cw_q2 q2 vss 1.5f $ 15 um, cell 2 to cell 3
Cw_clk clk vss 2.0f $ 20 um, pin to cell 0 and the output register
Cw_out out vss 4.0f $ 40 um, to retime and the seven register clocks
Cw_q3 q3 vss 0.2f $ 2 um, stub
Cw_mod0 mod0 vss 0.2f $ 2 um, stub
Cw_mod1 mod1 vss 2.5f $ 25 um, cell 1 to cell 0 and the output register
Cw_mod2 mod2 vss 1.5f $ 15 um, cell 2 to cell 1
Cw_mod3 mod3 vss 1.5f $ 15 um, cell 3 to cell 2
Cw_p0 p0 vss 3.0f $ 30 um, register to cell 0
Cw_p1 p1 vss 3.0f $ 30 um, register to cell 1
Cw_p2 p2 vss 3.0f $ 30 um, register to cell 2
Cw_p3 p3 vss 3.0f $ 30 um, register to cell 3 and the NOR
Cw_p4 p4 vss 2.0f $ 20 um, register to the enables
Cw_range_b range_b vss 0.3f $ 3 um, local
Cw_range range vss 1.0f $ 10 um, NOR to enable register
Cw_en2 en2 vss 3.0f $ 30 um, enable register to cell 2
Cw_en3 en3 vss 3.0f $ 30 um, enable register to cell 3

.ends mmd
