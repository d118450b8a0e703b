* lpf: passive third-order loop filter on MIM capacitors and high-resistance poly

.subckt lpf in vctrl vss

* C2 shunt
XC2a in vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1.00 pF, half of C2, since one 31.6 um square would exceed the 30 um device limit
XC2b in vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1.00 pF, other half of C2

* R1 and C1 shunt
* C1 is 28 repeated units because the kit's MIM and poly subcircuits pass mult= only into their mismatch term, so mult=28 would give one unit.
XR1 in mid vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ 16.0 kohm at tt with its heads, zero at 199 kHz with C1
XC1u1 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ 1.786 pF unit, 28 of them make C1 = 50.0 pF within the 30 um limit
XC1u2 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u3 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u4 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u5 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u6 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u7 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u8 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u9 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u10 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u11 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u12 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u13 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u14 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u15 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u16 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u17 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u18 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u19 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u20 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u21 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u22 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u23 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u24 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u25 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u26 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u27 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit
XC1u28 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ C1 unit

* R3 and C3
* R3 and C3 load C2, so the two poles fall at 3.3 and 18.7 MHz at tt, not at the 5.2 and 12.4 MHz that each section gives alone.
XR3 in vctrl vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ 16.0 kohm, equal to R1 so both track the pump's reference resistor
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.80 pF, R3 C3 corner at 12.4 MHz

* wire loads
Cw_in in vss 15f $ 150 um joining the pump entry, C2, R1 and R3
Cw_mid mid vss 60f $ 600 um of top-plate strap over the 7 by 4 array of C1 units
Cw_vctrl vctrl vss 5f $ 50 um from R3 to C3 and the port

.ends lpf
