* vco: band ${code}, vctrl ${vctrl} V
.include ${header}
.include ${netlist}
${temperature}

* supplies
Vground vss 0 0
Vsupply vdd vss ${supply}

* control voltage and band code
Vcontrol control vss ${vctrl}
Rcontrol control vctrl 1k
Cw_vctrl vctrl vss 5f  $$ about 50 um from the loop filter
Vbit0 bit0 vss ${bit0}
Vbit1 bit1 vss ${bit1}
Vbit2 bit2 vss ${bit2}
Vbit3 bit3 vss ${bit3}
Vbit4 bit4 vss ${bit4}
Vbit5 bit5 vss ${bit5}
Rbit0 bit0 b0 1k
Rbit1 bit1 b1 1k
Rbit2 bit2 b2 1k
Rbit3 bit3 b3 1k
Rbit4 bit4 b4 1k
Rbit5 bit5 b5 1k

* oscillator
Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias
Xv2i vctrl nbias pbias vdd vss v2i
Xring pbias b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 vdd vss ring
${buffers}
${initial}
${nodeset}

.options method=trap
.control
set num_threads=1
* Should gmin and source stepping fail, the transient operating point runs 150 ns instead of
* its default 10 us, which takes many minutes here.
optran 1 1 1 50p 150n 0
set wr_singlescale
set wr_vecnames
option numdgt=7
${analysis}
quit 0
.endc
.end
