* pfd: tri-state phase-frequency detector of two kit flip-flops with a delayed reset, with its outputs held off while en is low

.subckt pfd ref fb en up upb dn dnb vdd vss

* flip-flops
Xflop_up ref vdd reset_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1 $ kit flop, D tied high
Xflop_dn fb vdd reset_b vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1 $ kit flop, D tied high

* reset through a delay
* The kit flop's own reset path spreads about 2 to 1 between ss and ff, so no gate delay holds the
* pulse inside 300 to 500 ps at both. The 18-size delay buffer keeps ff above 300 ps (420 ps at tt into the pump).
Xboth q_up q_dn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1 $ smallest nand, one delay input to drive
Xdelay both_b vss vss vdd vdd reset_b sky130_fd_sc_hd__clkdlybuf4s18_1 $ sets the pulse, about 160 ps of the 420 at tt

* output drivers, gated by en
* With en low the pump's units have no source current, yet a DN edge would still drain the output
* through its steering switch, so the first gate of every line takes en and holds the pump's switches
* off. The flops and their reset run on, so the reset path is the one without enable. The nand2 pull-down
* shortens the pulse by 4 to 6%, which leaves ff about 10 ps above 300 ps.
* Equal drivers on all four lines keep the UP and DN reset pulses within a few ps of each other, since
* the pump's steering switches are only 1 to 2 um wide.
Xup_bar q_up en vss vss vdd vdd upb sky130_fd_sc_hd__nand2_4 $ drives 2 um of steering switch and the line to the pump
Xup_pre q_up en vss vss vdd vdd up_pre sky130_fd_sc_hd__nand2_2 $ light first stage keeps up within one small gate of upb; two stacks for the pull-down of an inv_1
Xup up_pre vss vss vdd vdd up sky130_fd_sc_hd__inv_4 $ as up_bar
Xdn_bar q_dn en vss vss vdd vdd dnb sky130_fd_sc_hd__nand2_4 $ as up_bar
Xdn_pre q_dn en vss vss vdd vdd dn_pre sky130_fd_sc_hd__nand2_2 $ as up_pre
Xdn dn_pre vss vss vdd vdd dn sky130_fd_sc_hd__inv_4 $ as up_bar

* wire loads
Cw_q_up q_up vss 2f $ 20 um to the nand and two drivers
Cw_q_dn q_dn vss 2f $ 20 um
Cw_both_b both_b vss 1f $ 10 um
Cw_en en vss 4f $ 40 um from the pump's enable to four gates
Cw_reset_b reset_b vss 3f $ 30 um back to both flops
Cw_up_pre up_pre vss 0.5f $ 5 um
Cw_dn_pre dn_pre vss 0.5f $ 5 um

.ends pfd
