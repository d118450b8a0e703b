* vforce: transmission gates that hold vctrl at either end of the control window

.subckt vforce vctrl vref_lo vref_hi force_lo force_hi vdd vss

* local complements
XMinvlo_n force_lo_b force_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives only the 4 um pmos of its gate
XMinvlo_p force_lo_b force_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise near the fall
XMinvhi_n force_hi_b force_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the 40 um of pmos gate only slows the edge
XMinvhi_p force_hi_b force_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise near the fall

* gate to vref_lo
* The nmos source is never above vref_lo, so the nmos alone sets the on resistance.
XMlo_n vctrl force_lo vref_lo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 500 ohm at ss hot, 50 pF settles in 130 ns
XMlo_p vctrl force_lo_b vref_lo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overlap equal to the nmos cancels part of its feedthrough, l=0.18 holds leakage down with vctrl at 1.5 V

* gate to vref_hi
* The pmos carries the gate at 1.2 V with its well at vdd, so body effect leaves it near threshold at ss cold.
* Keep l at 0.18, since at 0.15 the off pmos leaked 9 nA at ff, 125 C with vctrl at 1.5 V.
XMhi_n vctrl force_hi vref_hi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps pull vctrl up from 0 V until it nears 1 V
XMhi_p1 vctrl force_hi_b vref_hi vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of four fingers, 40 um give 1.3 kohm at ss cold so 50 pF settles in 0.7 us
XMhi_p2 vctrl force_hi_b vref_hi vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second finger
XMhi_p3 vctrl force_hi_b vref_hi vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ third finger
XMhi_p4 vctrl force_hi_b vref_hi vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fourth finger

* wire loads
Cw_force_lo_b force_lo_b vss 2f $ 20 um to the low gate's pmos
Cw_force_hi_b force_hi_b vss 3f $ 30 um along the four high-gate fingers

.ends vforce
