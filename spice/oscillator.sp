* oscillator: v2i, ring, four loaded buffers with their regulators, and the divider on phase 0
.subckt oscillator vctrl nbias b0 b1 b2 b3 b4 b5 r0 r1 r2 r3 r4 clk0 clk90 clk180 clk270 fb_clk vdd vss

* tuning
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
xdummy_out90 vss tap90 dummy_out90 vdd vss retime $ the divider's mod1 register
xdummy_retime90 vss tap90 dummy_fb90 vdd vss retime $ retime
xdummy_cell180 tap180 dummy_q180 vdd dummy_mod180 vss vdd vdd vss tspc23 $ first divider cell, dividing by 2
xdummy_out180 vss tap180 dummy_out180 vdd vss retime $ the divider's mod1 register
xdummy_retime180 vss tap180 dummy_fb180 vdd vss retime $ retime
xdummy_cell270 tap270 dummy_q270 vdd dummy_mod270 vss vdd vdd vss tspc23 $ first divider cell, dividing by 2
xdummy_out270 vss tap270 dummy_out270 vdd vss retime $ the divider's mod1 register
xdummy_retime270 vss tap270 dummy_fb270 vdd vss retime $ retime

* wire loads
Cw_pbias pbias vss 15f       $ 150 um along the head-source array
Cw_p0 p0 vss 3f              $ 30 um from the ring to its buffer
Cw_p90 p90 vss 3f            $ 30 um
Cw_p180 p180 vss 3f          $ 30 um
Cw_p270 p270 vss 3f          $ 30 um
Cw_tap0 tap0 vss 5f          $ 50 um to the divider
Cw_tap90 tap90 vss 5f        $ 50 um to its dummy, as on phase 0
Cw_tap180 tap180 vss 5f      $ 50 um
Cw_tap270 tap270 vss 5f      $ 50 um
Cw_fb_clk fb_clk vss 5f      $ 50 um from retime to the pfd
.ends oscillator
