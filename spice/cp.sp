* cp: current-steered charge pump with 6-bit UP and DN current DACs

.subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 icp4 icp5 pcp ncp out vdd vss

* Every unit runs all the time from a source node that never switches. Its drain joins one steering
* node a side, and a pair of switches sends that node's current either to out or to the dummy, which
* a follower holds at out.

* bit 0, weight 1
XMnand_p0a select_b0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic device, static select
XMnand_p0b select_b0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as nand_p0a
XMnand_n0a select_b0 en nand_mid0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic device
XMnand_n0b nand_mid0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as nand_n0a
XMinv_p0 select0 select_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic device
XMinv_n0 select0 select_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic device
XMup_select0 up_rail0 select_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, as the bias copy's select
XMup_series0 up_source0 vss up_rail0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, 1 um a unit, stands for the bias copy's switch so the units mirror it exactly
XMup_unit0_1 up_steer pcp up_source0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit from bias: lvt for headroom, l=6 for output resistance
XMdn_unit0_1 dn_drain ncp dn_source0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit from bias: narrow and long so 0.39 uA runs above weak inversion
XMdn_series0 dn_source0 vdd dn_rail0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, 0.5 um a unit, stands for the bias copy's switch
XMdn_select0 dn_rail0 select0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um a unit, as the bias copy's select

* bit 1, weight 2
XMnand_p1a select_b1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMnand_p1b select_b1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMnand_n1a select_b1 en nand_mid1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMnand_n1b nand_mid1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMinv_p1 select1 select_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMinv_n1 select1 select_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMup_select1 up_rail1 select_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit, 2 units
XMup_series1 up_source1 vss up_rail1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit, 2 units
XMup_unit1_1 up_steer pcp up_source1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit1_2 up_steer pcp up_source1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMdn_unit1_1 dn_drain ncp dn_source1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit1_2 dn_drain ncp dn_source1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_series1 dn_source1 vdd dn_rail1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um a unit, 2 units
XMdn_select1 dn_rail1 select1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um a unit, 2 units

* bit 2, weight 4
XMnand_p2a select_b2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMnand_p2b select_b2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMnand_n2a select_b2 en nand_mid2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMnand_n2b nand_mid2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMinv_p2 select2 select_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMinv_n2 select2 select_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMup_select2 up_rail2 select_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit, 4 units
XMup_series2 up_source2 vss up_rail2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit, 4 units
XMup_unit2_1 up_steer pcp up_source2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit2_2 up_steer pcp up_source2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit2_3 up_steer pcp up_source2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit2_4 up_steer pcp up_source2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMdn_unit2_1 dn_drain ncp dn_source2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit2_2 dn_drain ncp dn_source2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit2_3 dn_drain ncp dn_source2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit2_4 dn_drain ncp dn_source2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_series2 dn_source2 vdd dn_rail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um a unit, 4 units
XMdn_select2 dn_rail2 select2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um a unit, 4 units

* bit 3, weight 8
XMnand_p3a select_b3 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMnand_p3b select_b3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMnand_n3a select_b3 en nand_mid3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMnand_n3b nand_mid3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMinv_p3 select3 select_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMinv_n3 select3 select_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMup_select3 up_rail3 select_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit, 8 units
XMup_series3 up_source3 vss up_rail3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit, 8 units
XMup_unit3_1 up_steer pcp up_source3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit3_2 up_steer pcp up_source3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit3_3 up_steer pcp up_source3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit3_4 up_steer pcp up_source3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit3_5 up_steer pcp up_source3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit3_6 up_steer pcp up_source3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit3_7 up_steer pcp up_source3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit3_8 up_steer pcp up_source3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMdn_unit3_1 dn_drain ncp dn_source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit3_2 dn_drain ncp dn_source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit3_3 dn_drain ncp dn_source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit3_4 dn_drain ncp dn_source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit3_5 dn_drain ncp dn_source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit3_6 dn_drain ncp dn_source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit3_7 dn_drain ncp dn_source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit3_8 dn_drain ncp dn_source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_series3 dn_source3 vdd dn_rail3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 um a unit, 8 units
XMdn_select3 dn_rail3 select3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 um a unit, 8 units

* bit 4, weight 16
XMnand_p4a select_b4 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMnand_p4b select_b4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMnand_n4a select_b4 en nand_mid4 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMnand_n4b nand_mid4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMinv_p4 select4 select_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMinv_n4 select4 select_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMup_select4 up_rail4 select_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 um a unit, 16 units
XMup_series4 up_source4 vss up_rail4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 um a unit, 16 units
XMup_unit4_1 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_2 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_3 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_4 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_5 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_6 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_7 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_8 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_9 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_10 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_11 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_12 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_13 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_14 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_15 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit4_16 up_steer pcp up_source4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMdn_unit4_1 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_2 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_3 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_4 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_5 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_6 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_7 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_8 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_9 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_10 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_11 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_12 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_13 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_14 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_15 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit4_16 dn_drain ncp dn_source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_series4 dn_source4 vdd dn_rail4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 um a unit, 16 units
XMdn_select4 dn_rail4 select4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 um a unit, 16 units

* bit 5, weight 32
XMnand_p5a select_b5 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMnand_p5b select_b5 icp5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMnand_n5a select_b5 en nand_mid5 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMnand_n5b nand_mid5 icp5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMinv_p5 select5 select_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 0
XMinv_n5 select5 select_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 0
XMup_select5 up_rail5 select_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1 um a unit, 32 units
XMup_series5 up_source5 vss up_rail5 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1 um a unit, 32 units
XMup_unit5_1 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_2 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_3 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_4 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_5 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_6 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_7 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_8 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_9 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_10 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_11 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_12 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_13 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_14 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_15 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_16 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_17 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_18 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_19 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_20 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_21 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_22 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_23 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_24 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_25 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_26 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_27 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_28 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_29 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_30 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_31 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMup_unit5_32 up_steer pcp up_source5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMdn_unit5_1 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_2 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_3 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_4 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_5 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_6 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_7 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_8 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_9 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_10 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_11 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_12 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_13 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_14 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_15 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_16 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_17 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_18 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_19 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_20 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_21 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_22 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_23 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_24 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_25 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_26 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_27 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_28 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_29 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_30 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_31 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_unit5_32 dn_drain ncp dn_source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMdn_series5 dn_source5 vdd dn_rail5 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 um a unit, 32 units
XMdn_select5 dn_rail5 select5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 um a unit, 32 units

* DN cascode
* The DN switches work in triode, so without it the DN steering node follows the dummy, which sags while
* it takes the DN current, and carries that step into out when it connects.
XMdn_cascode dn_steer out dn_drain vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ native with its gate on out, so the units' drains sit just below out either way, and l=0.9 cost the DC match

* steering switches
XMup_out out upb up_steer vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries up to 25 uA and works as a cascode while out is below about 1 V
XMup_park dummy up up_steer vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches up_out
XMdn_out out dn dn_steer vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries 25 uA at code 63 behind the cascode
XMdn_park dummy dnb dn_steer vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches dn_out

* dummy follower
XMfollow_tail follow_tail ncp vss vss sky130_fd_pr__nfet_01v8 w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 26 ncp units, about 10 uA
XMfollow_plus follow_mirror out follow_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native pair works down to out = 0.45 V with the tail in saturation, and the kit bins it only up to l=0.9
XMfollow_minus dummy dummy follow_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches follow_plus
XMfollow_diode follow_mirror follow_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the pair's drains high enough at out = 1.25 V
XMfollow_load dummy follow_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches follow_diode

* dummy hold
* While one side's current is parked the follower's 10 uA can't carry it all, so the dummy moves by
* about I times the lag over this capacitance, and the steering node brings that step into out.
XMhold_dummy1 vdd dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt stays inverted over the window, 1.06 pF, eight make 8.5 pF
XMhold_dummy2 vdd dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_dummy1
XMhold_dummy3 vdd dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_dummy1
XMhold_dummy4 vdd dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_dummy1
XMhold_dummy5 vdd dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_dummy1
XMhold_dummy6 vdd dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_dummy1
XMhold_dummy7 vdd dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_dummy1
XMhold_dummy8 vdd dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_dummy1

* bias line decoupling
* The steering nodes move by some tens of mV when they switch, and through the units' drains that
* kicks pcp and ncp. Sixteen gate capacitors hold each line to the rail its units are referred to.
XMhold_pcp1 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt stays inverted at every corner, 1.06 pF, sixteen make 17 pF
XMhold_pcp2 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp3 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp4 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp5 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp6 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp7 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp8 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp9 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp10 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp11 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp12 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp13 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp14 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp15 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_pcp16 vdd pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_pcp1
XMhold_ncp1 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt stays inverted at every corner, 1.06 pF, sixteen make 17 pF
XMhold_ncp2 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp3 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp4 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp5 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp6 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp7 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp8 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp9 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp10 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp11 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp12 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp13 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp14 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp15 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1
XMhold_ncp16 vss ncp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as hold_ncp1

* wire loads
* Source nodes run along their bit's units, about 4 um a unit, and each steering node along all 63.
Cw_select_b0 select_b0 vss 1.05f $ 10.5 um
Cw_select0 select0 vss 1.05f $ 10.5 um
Cw_nand_mid0 nand_mid0 vss 0.2f $ 2 um
Cw_up_rail0 up_rail0 vss 0.55f $ 5.5 um
Cw_up_source0 up_source0 vss 0.9f $ 9 um
Cw_dn_source0 dn_source0 vss 0.9f $ 9 um
Cw_dn_rail0 dn_rail0 vss 0.55f $ 5.5 um
Cw_select_b1 select_b1 vss 1.1f $ 11 um
Cw_select1 select1 vss 1.1f $ 11 um
Cw_nand_mid1 nand_mid1 vss 0.2f $ 2 um
Cw_up_rail1 up_rail1 vss 0.6f $ 6 um
Cw_up_source1 up_source1 vss 1.3f $ 13 um
Cw_dn_source1 dn_source1 vss 1.3f $ 13 um
Cw_dn_rail1 dn_rail1 vss 0.6f $ 6 um
Cw_select_b2 select_b2 vss 1.2f $ 12 um
Cw_select2 select2 vss 1.2f $ 12 um
Cw_nand_mid2 nand_mid2 vss 0.2f $ 2 um
Cw_up_rail2 up_rail2 vss 0.7f $ 7 um
Cw_up_source2 up_source2 vss 2.1f $ 21 um
Cw_dn_source2 dn_source2 vss 2.1f $ 21 um
Cw_dn_rail2 dn_rail2 vss 0.7f $ 7 um
Cw_select_b3 select_b3 vss 1.4f $ 14 um
Cw_select3 select3 vss 1.4f $ 14 um
Cw_nand_mid3 nand_mid3 vss 0.2f $ 2 um
Cw_up_rail3 up_rail3 vss 0.9f $ 9 um
Cw_up_source3 up_source3 vss 3.7f $ 37 um
Cw_dn_source3 dn_source3 vss 3.7f $ 37 um
Cw_dn_rail3 dn_rail3 vss 0.9f $ 9 um
Cw_select_b4 select_b4 vss 1.8f $ 18 um
Cw_select4 select4 vss 1.8f $ 18 um
Cw_nand_mid4 nand_mid4 vss 0.2f $ 2 um
Cw_up_rail4 up_rail4 vss 1.3f $ 13 um
Cw_up_source4 up_source4 vss 6.9f $ 69 um
Cw_dn_source4 dn_source4 vss 6.9f $ 69 um
Cw_dn_rail4 dn_rail4 vss 1.3f $ 13 um
Cw_select_b5 select_b5 vss 2.6f $ 26 um
Cw_select5 select5 vss 2.6f $ 26 um
Cw_nand_mid5 nand_mid5 vss 0.2f $ 2 um
Cw_up_rail5 up_rail5 vss 2.1f $ 21 um
Cw_up_source5 up_source5 vss 13.3f $ 133 um
Cw_dn_source5 dn_source5 vss 13.3f $ 133 um
Cw_dn_rail5 dn_rail5 vss 2.1f $ 21 um
Cw_up_steer up_steer vss 25f $ 250 um
Cw_dn_drain dn_drain vss 25f $ 250 um
Cw_dn_steer dn_steer vss 1f $ 10 um
Cw_dummy dummy vss 4f $ 40 um to the switches, the follower and the hold
Cw_follow_mirror follow_mirror vss 1f $ 10 um
Cw_follow_tail follow_tail vss 1f $ 10 um

.ends cp
