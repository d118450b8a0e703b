* ring: four-stage quadrature ring with feedforward inverters and a 63-unit PMOS head source

.subckt ring pbias b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 vdd vss

* main chain
* Every core device, head unit and switch is twice the width of the first cut. The core's mismatch alone moved
* one gap by 2.2 degrees at 800 MHz in one sample, and twice the area cuts that by a factor of 1.4. Current and
* capacitance per code double together, so the bands keep their codes.
* Xmain_n0 is 0.5% wider than the other three. That offset lets a supply ramp leave the symmetric rest point
* at once, where an exactly matched ring can sit until rounding noise grows. It moves the gaps by less than
* 0.06 degrees at 800 MHz.
Xmain_p0 p270 p0 vcore vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ regular Vt at l=0.18 keeps the lowest band's core supply near 1.1 V
Xmain_n0 p270 p0 vss vss sky130_fd_pr__nfet_01v8 w=8.04 l=0.2 ad=2.3316 as=2.3316 pd=16.66 ps=16.66  $ half the pmos width; l=0.2 rather than 0.15 for flicker noise; 8.04 is the start-up offset
Xmain_p1 p180 p270 vcore vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as main_p0
Xmain_n1 p180 p270 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as main_n0 at 8 um
Xmain_p2 p90 p180 vcore vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as main_p0
Xmain_n2 p90 p180 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as main_n0 at 8 um
Xmain_p3 p0 p90 vcore vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as main_p0
Xmain_n3 p0 p90 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as main_n0 at 8 um

* feedforward pairs
Xforward_p0 p180 p0 vcore vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.18 ad=3.712 as=3.712 pd=26.18 ps=26.18  $ 0.8 of the main inverter; lower ratios damp the offset between the two pairs more weakly
Xforward_n0 p180 p0 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.2 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ 0.8 of the main inverter
Xforward_p1 p0 p180 vcore vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.18 ad=3.712 as=3.712 pd=26.18 ps=26.18  $ same as forward_p0
Xforward_n1 p0 p180 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.2 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ same as forward_n0
Xforward_p2 p270 p90 vcore vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.18 ad=3.712 as=3.712 pd=26.18 ps=26.18  $ same as forward_p0
Xforward_n2 p270 p90 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.2 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ same as forward_n0
Xforward_p3 p90 p270 vcore vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.18 ad=3.712 as=3.712 pd=26.18 ps=26.18  $ same as forward_p0
Xforward_n3 p90 p270 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.2 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ same as forward_n0

* bit inverters
Xbit_p0 gate0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the minimum, for the switches of twice the width: minimum inverters let an upward hop run 19% over its target
Xbit_n0 gate0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ twice the minimum
Xbit_p1 gate1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as bit_p0
Xbit_n1 gate1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ same as bit_n0
Xbit_p2 gate2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as bit_p0
Xbit_n2 gate2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ same as bit_n0
Xbit_p3 gate3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as bit_p0
Xbit_n3 gate3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ same as bit_n0
Xbit_p4 gate4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as bit_p0
Xbit_n4 gate4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ same as bit_n0
Xbit_p5 gate5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as bit_p0
Xbit_n5 gate5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ same as bit_n0

* head source units behind their switches
* Each tail node is diffusion shared by a source and its switch inside one unit cell, so it carries no wire load.
* weight 1
Xhead0 tail0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ twice the v2i diode unit, so it carries 1/16 of the converter's current at the diode's density; strong inversion, where its lower gm per current cuts its thermal noise in the head current
Xswitch0 vcore gate0 tail0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch, about 15 mV at the top unit current; minimum length for low capacitance
* weight 2
Xhead1 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-2 group
Xswitch1 vcore gate1 tail1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead2 tail2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-2 group
Xswitch2 vcore gate1 tail2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
* weight 4
Xhead3 tail3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-4 group
Xswitch3 vcore gate2 tail3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead4 tail4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-4 group
Xswitch4 vcore gate2 tail4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead5 tail5 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-4 group
Xswitch5 vcore gate2 tail5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead6 tail6 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-4 group
Xswitch6 vcore gate2 tail6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
* weight 8
Xhead7 tail7 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-8 group
Xswitch7 vcore gate3 tail7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead8 tail8 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-8 group
Xswitch8 vcore gate3 tail8 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead9 tail9 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-8 group
Xswitch9 vcore gate3 tail9 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead10 tail10 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-8 group
Xswitch10 vcore gate3 tail10 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead11 tail11 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-8 group
Xswitch11 vcore gate3 tail11 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead12 tail12 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-8 group
Xswitch12 vcore gate3 tail12 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead13 tail13 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-8 group
Xswitch13 vcore gate3 tail13 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead14 tail14 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-8 group
Xswitch14 vcore gate3 tail14 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
* weight 16
Xhead15 tail15 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch15 vcore gate4 tail15 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead16 tail16 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch16 vcore gate4 tail16 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead17 tail17 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch17 vcore gate4 tail17 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead18 tail18 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch18 vcore gate4 tail18 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead19 tail19 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch19 vcore gate4 tail19 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead20 tail20 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch20 vcore gate4 tail20 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead21 tail21 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch21 vcore gate4 tail21 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead22 tail22 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch22 vcore gate4 tail22 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead23 tail23 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch23 vcore gate4 tail23 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead24 tail24 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch24 vcore gate4 tail24 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead25 tail25 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch25 vcore gate4 tail25 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead26 tail26 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch26 vcore gate4 tail26 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead27 tail27 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch27 vcore gate4 tail27 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead28 tail28 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch28 vcore gate4 tail28 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead29 tail29 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch29 vcore gate4 tail29 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead30 tail30 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-16 group
Xswitch30 vcore gate4 tail30 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
* weight 32
Xhead31 tail31 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch31 vcore gate5 tail31 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead32 tail32 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch32 vcore gate5 tail32 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead33 tail33 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch33 vcore gate5 tail33 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead34 tail34 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch34 vcore gate5 tail34 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead35 tail35 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch35 vcore gate5 tail35 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead36 tail36 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch36 vcore gate5 tail36 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead37 tail37 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch37 vcore gate5 tail37 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead38 tail38 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch38 vcore gate5 tail38 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead39 tail39 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch39 vcore gate5 tail39 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead40 tail40 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch40 vcore gate5 tail40 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead41 tail41 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch41 vcore gate5 tail41 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead42 tail42 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch42 vcore gate5 tail42 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead43 tail43 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch43 vcore gate5 tail43 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead44 tail44 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch44 vcore gate5 tail44 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead45 tail45 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch45 vcore gate5 tail45 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead46 tail46 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch46 vcore gate5 tail46 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead47 tail47 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch47 vcore gate5 tail47 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead48 tail48 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch48 vcore gate5 tail48 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead49 tail49 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch49 vcore gate5 tail49 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead50 tail50 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch50 vcore gate5 tail50 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead51 tail51 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch51 vcore gate5 tail51 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead52 tail52 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch52 vcore gate5 tail52 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead53 tail53 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch53 vcore gate5 tail53 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead54 tail54 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch54 vcore gate5 tail54 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead55 tail55 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch55 vcore gate5 tail55 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead56 tail56 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch56 vcore gate5 tail56 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead57 tail57 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch57 vcore gate5 tail57 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead58 tail58 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch58 vcore gate5 tail58 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead59 tail59 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch59 vcore gate5 tail59 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead60 tail60 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch60 vcore gate5 tail60 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead61 tail61 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch61 vcore gate5 tail61 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch
Xhead62 tail62 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit source, weight-32 group
Xswitch62 vcore gate5 tail62 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit switch

* wire loads
Cw_vcore vcore vss 21f  $ virtual supply over the head array and the core, about 210 um
Cw_gate0 gate0 vss 3.6f  $ about 36 um along the weight-1 switches
Cw_gate1 gate1 vss 4.2f  $ about 42 um along the weight-2 switches
Cw_gate2 gate2 vss 5.4f  $ about 54 um along the weight-4 switches
Cw_gate3 gate3 vss 7.8f  $ about 78 um along the weight-8 switches
Cw_gate4 gate4 vss 12.6f  $ about 126 um along the weight-16 switches
Cw_gate5 gate5 vss 22.2f  $ about 222 um along the weight-32 switches
Cw_p0 p0 vss 3f  $ about 30 um between four inverters inside the core
Cw_p90 p90 vss 3f  $ about 30 um between four inverters inside the core
Cw_p180 p180 vss 3f  $ about 30 um between four inverters inside the core
Cw_p270 p270 vss 3f  $ about 30 um between four inverters inside the core

.ends ring
