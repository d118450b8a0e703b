* retime: TSPC flip-flop that retimes the divider output on the phase-0 tap

.subckt retime d clk q vdd vss

* input stage, transparent while clk is low
XMP1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up, twice the n width
XMP2 x clk a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up, twice the n width
XMN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, x only has to fall

* precharge stage
XMP3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges y within half a 1.5 GHz cycle
XMN2 y x a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, doubled to discharge y early in clk high
XMN3 a2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, doubled to discharge y early in clk high

* output stage, z holds the complement of d
XMP4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises z against the output inverter and keeper load
XMN4 z clk a3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, matched to MP4
XMN5 a3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, matched to MP4

* output driver and keeper
XMP5 q z vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives about 40 fF with edges under 150 ps
XMN6 q z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the p width for a centred threshold
* The keeper holds z while clk is low. Long gates keep it weak enough for the output stage to overpower,
* and it is needed because this cell also serves as a register clocked once per divider cycle.
XMP6 z q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate
XMN7 z q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate

* wire loads
Cw_x x vss 0.3f $ 3 um on met1
Cw_y y vss 0.3f $ 3 um on met1
Cw_z z vss 0.4f $ 4 um on met1

.ends retime
