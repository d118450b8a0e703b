* pll_core: analog core of the synthesiser, every block as transistors
.subckt pll_core ref fb_clk vctrl b0 b1 b2 b3 b4 b5 icp0 icp1 icp2 icp3 icp4 icp5 cp_en force_lo force_hi
+ r0 r1 r2 r3 r4 clk0 clk90 clk180 clk270 vdd vss

* references
xbias vdd vss vref_lo vref_hi nbias pcp ncp bias

* phase detector and pump
xpfd ref fb_clk up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en icp0 icp1 icp2 icp3 icp4 icp5 pcp ncp cp_out vdd vss cp
xlpf cp_out vctrl vss lpf
xforce vctrl vref_lo vref_hi force_lo force_hi vdd vss vforce

* oscillator
xv2i vctrl nbias pbias vdd vss v2i
xring pbias b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 vdd vss ring

* output buffers and duty regulators
xbuf0 p0 clk0 tap0 vadj0 vdd vss outbuf
xbuf90 p90 clk90 tap90 vadj90 vdd vss outbuf
xbuf180 p180 clk180 tap180 vadj180 vdd vss outbuf
xbuf270 p270 clk270 tap270 vadj270 vdd vss outbuf
xreg0 clk0 vadj0 nbias vdd vss dutyreg
xreg90 clk90 vadj90 nbias vdd vss dutyreg
xreg180 clk180 vadj180 nbias vdd vss dutyreg
xreg270 clk270 vadj270 nbias vdd vss dutyreg

* divider on phase 0
xmmd tap0 r0 r1 r2 r3 r4 div_out vdd vss mmd
xretime div_out tap0 fb_clk vdd vss retime

* equal tap loads on the other phases
xdummy_cell90 tap90 dummy_q90 vdd dummy_mod90 vss vdd vdd vss tspc23 $ first divider cell, dividing by 2
xdummy_out90 vss tap90 dummy_out90 vdd vss retime $ the divider's output register
xdummy_retime90 vss tap90 dummy_fb90 vdd vss retime $ retime
xdummy_cell180 tap180 dummy_q180 vdd dummy_mod180 vss vdd vdd vss tspc23 $ first divider cell, dividing by 2
xdummy_out180 vss tap180 dummy_out180 vdd vss retime $ the divider's output register
xdummy_retime180 vss tap180 dummy_fb180 vdd vss retime $ retime
xdummy_cell270 tap270 dummy_q270 vdd dummy_mod270 vss vdd vdd vss tspc23 $ first divider cell, dividing by 2
xdummy_out270 vss tap270 dummy_out270 vdd vss retime $ the divider's output register
xdummy_retime270 vss tap270 dummy_fb270 vdd vss retime $ retime

* wire loads between blocks
Cw_vctrl vctrl vss 8f        $ 80 um from the filter to v2i and vforce
Cw_cp_out cp_out vss 6f      $ 60 um from the pump to the filter
Cw_pbias pbias vss 10f       $ 100 um along the head-source array
Cw_nbias nbias vss 20f       $ 200 um to v2i and four regulators
Cw_vref_lo vref_lo vss 10f   $ 100 um to vforce
Cw_vref_hi vref_hi vss 10f   $ 100 um to vforce
Cw_fb_clk fb_clk vss 5f      $ 50 um from retime to the pfd
Cw_up up vss 2f              $ 20 um from the pfd to the pump
Cw_upb upb vss 2f            $ 20 um
Cw_dn dn vss 2f              $ 20 um
Cw_dnb dnb vss 2f            $ 20 um
.ends pll_core
