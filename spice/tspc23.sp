* tspc23: TSPC divide-by-2/3 cell with a park input for the range extension

.subckt tspc23 clk out mod_in mod_out p en vdd vss

* state a: out toggles, held low for one extra clk cycle after a swallow
XMPA1 a1 state vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up, must raise xa within half a 1.8 GHz cycle
XMPA2 a2 b a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up, as MPA1
XMPA3 xa clk a2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up, as MPA1
XMNA1 xa state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single device to ground, minimum width
XMNA2 xa b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single device to ground, minimum width
XMPA4 ya clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ precharges ya within half a 1.8 GHz cycle
* en sits in the evaluate stack rather than the input gate, which is safe because it only changes while
* this cell's clock is low, and it keeps the input gate to a two-high stack.
XMNA3 ya xa a3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high evaluate stack, triple width
XMNA4 a3 en a4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high evaluate stack, triple width
XMNA5 a4 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high evaluate stack, triple width
XMPA5 state ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives own gates and the buffer, about 12 fF
XMNA6 state clk a5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack, matched to MPA5
XMNA7 a5 ya vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack, matched to MPA5

* output buffer
* The next cell's clock hangs on a buffer, so only this cell's own gates load the state node. The loops
* that must close in one clk cycle stay inside the cell, and the next cell has two or more.
XMPA6 out_b state vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fanout of three into the output stage
XMNA8 out_b state vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half the p width
XMPA7 out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ drives the next cell clock and a register, about 35 fF
XMNA10 out out_b vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ half the p width
* The keepers hold each stored state through the long clock phases of the slower cells, which leakage at
* 125 C would otherwise erase within a few ns.
XMPA8 state out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate
XMNA9 state out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate

* state b: swallow request, bb = not(p and (not en or (out and mod_in)))
XMPB1 b3 p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one device in the p branch
XMPB2 b4 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up branch with clk
XMPB3 b3 state b4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up branch with clk
XMPB4 b3 mod_in b4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up branch with clk
XMPB5 xb clk b3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high pull-up branch
XMNB1 xb p b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-down, doubled width
XMNB2 b1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high parked branch
XMNB3 b1 state b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-down, doubled width
XMNB4 b2 mod_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-down, doubled width
XMPB6 yb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges yb within half a 1.8 GHz cycle
XMNB5 yb xb b5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, doubled width
XMNB6 b5 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, doubled width
XMPB7 bb yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises bb against the b inverter
XMNB7 bb clk b6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, matched to MPB7
XMNB8 b6 yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, matched to MPB7
XMPB8 b bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates in state a
XMNB9 b bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two gates in state a
XMPB9 bb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate
XMNB10 bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate

* state m: modulus output to the faster cell, forced high when parked
XMPM1 m1 state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-up with clk
XMPM2 m1 mod_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-up with clk
XMPM3 xm clk m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-up
XMNM1 xm state m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-down, doubled width
XMNM2 m2 mod_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high pull-down, doubled width
XMPM4 ym clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges ym within half a 1.8 GHz cycle
XMNM3 ym xm m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high evaluate stack, doubled width
XMNM4 m3 en m4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high evaluate stack, doubled width
XMNM5 m4 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high evaluate stack, doubled width
XMPM5 mb ym vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises mb against the output inverter
XMNM6 mb clk m5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, matched to MPM5
XMNM7 m5 ym vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, matched to MPM5
XMPM6 mod_out mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the faster cell or the output buffer, about 6 fF
XMNM8 mod_out mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the faster cell or the output buffer, about 6 fF
XMPM7 mb mod_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate
XMNM9 mb mod_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long gate

* park select
XMPE enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size
XMNE enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static signal, minimum size

* wire loads
Cw_xa xa vss 0.3f $ 3 um on met1
Cw_ya ya vss 0.3f $ 3 um on met1
Cw_state state vss 0.5f $ 5 um on met1
Cw_out_b out_b vss 0.3f $ 3 um on met1
Cw_xb xb vss 0.3f $ 3 um on met1
Cw_yb yb vss 0.3f $ 3 um on met1
Cw_bb bb vss 0.3f $ 3 um on met1
Cw_b b vss 0.5f $ 5 um on met1
Cw_xm xm vss 0.3f $ 3 um on met1
Cw_ym ym vss 0.3f $ 3 um on met1
Cw_mb mb vss 0.3f $ 3 um on met1
Cw_enb enb vss 0.5f $ 5 um on met1

.ends tspc23
