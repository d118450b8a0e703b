* pll_core: analog core of the synthesiser, every block as transistors
.subckt pll_core ref fb_clk vctrl b0 b1 b2 b3 b4 b5 icp0 icp1 icp2 icp3 icp4 icp5 cp_en force_lo force_hi
+ r0 r1 r2 r3 r4 clk0 clk90 clk180 clk270 vdd vss

* references
xbias vdd vss vref_lo vref_hi nbias pcp ncp bias

* phase detector and pump
xpfd ref fb_clk cp_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en icp0 icp1 icp2 icp3 icp4 icp5 pcp ncp cp_out vdd vss cp
xlpf cp_out vctrl vss lpf
xforce vctrl vref_lo vref_hi force_lo force_hi vdd vss vforce

* oscillator, buffers and divider
xosc vctrl nbias b0 b1 b2 b3 b4 b5 r0 r1 r2 r3 r4 clk0 clk90 clk180 clk270 fb_clk vdd vss oscillator

* wire loads between blocks
Cw_vctrl vctrl vss 8f        $ 80 um from the filter to v2i and vforce
Cw_cp_out cp_out vss 6f      $ 60 um from the pump to the filter
Cw_nbias nbias vss 20f       $ 200 um to v2i and four regulators
Cw_vref_lo vref_lo vss 10f   $ 100 um to vforce
Cw_vref_hi vref_hi vss 10f   $ 100 um to vforce
Cw_up up vss 2f              $ 20 um from the pfd to the pump
Cw_upb upb vss 2f            $ 20 um
Cw_dn dn vss 2f              $ 20 um
Cw_dnb dnb vss 2f            $ 20 um
.ends pll_core
