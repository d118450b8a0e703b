* bias: beta-multiplier reference, buffered window ladder and the pump's V/R unit current

.subckt bias vdd vss vref_lo vref_hi nbias pcp ncp

* units for consumers
* nbias: sky130_fd_pr__nfet_01v8 w=2 l=2, source at vss, drain in saturation, sinks 5 uA
* pcp: sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 below two pfet_01v8 w=1 l=0.15 switches, sources vref_hi / 192 kohm / 16
* ncp: sky130_fd_pr__nfet_01v8 w=0.5 l=8 above two nfet_01v8 w=0.5 l=0.15 switches, sinks the same

* beta multiplier
XMbeta_ref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the nbias unit itself, so a consumer's copy sinks exactly this branch's 5 uA
XMbeta_wide1 beta_gate nbias beta_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four unit copies, K = 4 halves the overdrive across the resistor
XMbeta_wide2 beta_gate nbias beta_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 copy
XMbeta_wide3 beta_gate nbias beta_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 copy
XMbeta_wide4 beta_gate nbias beta_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 copy
XRbeta beta_source beta_poly vss sky130_fd_pr__res_generic_nd w=0.42 l=48 $ n-diffusion rises about 26% from -40 to 125 C, which cancels most of the loop's own rise
XRbeta_poly beta_poly vss vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ flatter poly share leaves nbias rising about 25%, which offsets the ring slowing when hot
XMbeta_mirror nbias beta_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the wide side's drain above 0.5 V at ff cold; l=4 for output resistance
XMbeta_diode beta_gate beta_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to its mirror for a 1:1 loop
XCnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, holds nbias against kicks from its consumers' drains

* start-up
XMstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, under 0.5 uA so the running branch can hold start low
XMstart_sense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks tens of uA once nbias is up, far above the pull-up
XMstart_kick beta_gate start nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width is enough to drag the pmos gates down; its gate sits 0.7 V under its source once running

* window ladder
* Eighteen equal segments give 5/18 and 12/18 of vdd, with equal heads in every segment.
XRladder1 vdd ladder1 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ 33 kohm at tt, 3 uA ladder current at 1.8 V
XRladder2 ladder1 ladder2 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder3 ladder2 ladder3 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder4 ladder3 ladder4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder5 ladder4 ladder5 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder6 ladder5 tap_hi vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder7 tap_hi ladder7 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder8 ladder7 ladder8 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder9 ladder8 ladder9 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder10 ladder9 ladder10 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder11 ladder10 ladder11 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder12 ladder11 ladder12 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder13 ladder12 tap_lo vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder14 tap_lo ladder14 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder15 ladder14 ladder15 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder16 ladder15 ladder16 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder17 ladder16 ladder17 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment
XRladder18 ladder17 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 $ ladder segment

* V/R reference, pmos side
XMref_select_p ref_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 unit switches wide, copies the pump's static select switch
XMref_switch_p ref_p2 vss ref_p1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 unit switches wide, copies the pump's up switch
XMref_source_p1 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit, one of 16: lvt for headroom at 1.2 V, l=6 for output resistance
XMref_source_p2 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p3 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p4 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p5 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p6 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p7 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p8 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p9 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p10 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p11 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p12 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p13 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p14 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p15 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_p16 ref_top pcp ref_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit

* V/R reference, resistor
* Twelve segments equal to the filter's R1 make 192 kohm, so Icp times R1 is set by a supply ratio and a count.
XRref1 ref_top ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1's own segment, 16 kohm at tt
XRref2 ref_r1 ref_r2 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment
XRref3 ref_r2 ref_r3 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment
XRref4 ref_r3 ref_r4 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment
XRref5 ref_r4 ref_r5 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment
XRref6 ref_r5 ref_r6 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment
XRref7 ref_r6 ref_r7 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment
XRref8 ref_r7 ref_r8 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment
XRref9 ref_r8 ref_r9 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment
XRref10 ref_r9 ref_r10 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment
XRref11 ref_r10 ref_r11 vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment
XRref12 ref_r11 vss vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ R1 segment

* copy into the nmos unit
XMcopy_select_p copy_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ref_select_p
XMcopy_switch_p copy_p2 vss copy_p1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ref_switch_p
XMcopy_source_p1 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit, one of 16
XMcopy_source_p2 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p3 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p4 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p5 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p6 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p7 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p8 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p9 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p10 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p11 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p12 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p13 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p14 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p15 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMcopy_source_p16 ncp pcp copy_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=6 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ pcp unit
XMref_source_n1 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit, one of 16: narrow and long for overdrive and output resistance at 0.39 uA
XMref_source_n2 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n3 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n4 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n5 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n6 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n7 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n8 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n9 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n10 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n11 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n12 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n13 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n14 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n15 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_source_n16 ncp ncp ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ncp unit
XMref_switch_n ref_n2 vdd ref_n1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 unit switches wide, copies the pump's down switch
XMref_select_n ref_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 unit switches wide, copies the pump's static select switch

* amplifier holding ref_top at vref_hi
XMhi_tail hi_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the nbias unit, 1.25 uA keeps the loop well below the ref_top pole
XMhi_plus hi_load ref_top hi_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide pair for low offset at 1.2 V common mode
XMhi_minus pcp tap_hi hi_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches hi_plus
XMhi_load hi_load hi_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt so the pair keeps 0.4 V of drain headroom at ss
XMhi_out pcp hi_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches hi_load

* window buffers
* The taps sit behind about 120 kohm, and vforce must pull the 52 pF filter to them within a few us.
* Each buffer is a follower with 20 uA of tail, so it slews the filter at about 0.4 V/us.
XMbuf_hi_tail1 buf_hi_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias unit, four give 20 uA
XMbuf_hi_tail2 buf_hi_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias unit
XMbuf_hi_tail3 buf_hi_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias unit
XMbuf_hi_tail4 buf_hi_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias unit
XMbuf_hi_plus buf_hi_load tap_hi buf_hi_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a few mV of offset at 1.2 V common mode
XMbuf_hi_minus vref_hi vref_hi buf_hi_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches buf_hi_plus
XMbuf_hi_load buf_hi_load buf_hi_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the pair in saturation at ss
XMbuf_hi_out vref_hi buf_hi_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches buf_hi_load
XCbuf_hi vref_hi vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, makes the output the dominant pole
XMbuf_lo_bias_n buf_lo_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias unit, 5 uA into the pmos diode
XMbuf_lo_bias_p buf_lo_bias buf_lo_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the tail copies
XMbuf_lo_tail1 buf_lo_tail buf_lo_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of buf_lo_bias_p, four give 20 uA
XMbuf_lo_tail2 buf_lo_tail buf_lo_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of buf_lo_bias_p
XMbuf_lo_tail3 buf_lo_tail buf_lo_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of buf_lo_bias_p
XMbuf_lo_tail4 buf_lo_tail buf_lo_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of buf_lo_bias_p
XMbuf_lo_plus buf_lo_load tap_lo buf_lo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair works at 0.5 V common mode
XMbuf_lo_minus vref_lo vref_lo buf_lo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches buf_lo_plus
XMbuf_lo_load buf_lo_load buf_lo_load vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and wide so its diode sits near the 0.5 V output, which cancels the systematic offset
XMbuf_lo_out vref_lo buf_lo_load vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches buf_lo_load
XCbuf_lo vref_lo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, makes the output the dominant pole

* wire loads
Cw_beta_gate beta_gate vss 3f $ 30 um
Cw_beta_source beta_source vss 2f $ 20 um
Cw_beta_poly beta_poly vss 1f $ 10 um
Cw_start start vss 2f $ 20 um
Cw_ref_top ref_top vss 6f $ 60 um
Cw_copy_p1 copy_p1 vss 1f $ 10 um
Cw_copy_p2 copy_p2 vss 4f $ 40 um
Cw_ref_p1 ref_p1 vss 1f $ 10 um
Cw_ref_p2 ref_p2 vss 4f $ 40 um
Cw_ref_n1 ref_n1 vss 1f $ 10 um
Cw_ref_n2 ref_n2 vss 4f $ 40 um
Cw_hi_tail hi_tail vss 1f $ 10 um
Cw_hi_load hi_load vss 1.5f $ 15 um
Cw_tap_hi tap_hi vss 2f $ 20 um
Cw_tap_lo tap_lo vss 2f $ 20 um
Cw_buf_hi_tail buf_hi_tail vss 1f $ 10 um
Cw_buf_hi_load buf_hi_load vss 1f $ 10 um
Cw_buf_lo_bias buf_lo_bias vss 1.5f $ 15 um
Cw_buf_lo_tail buf_lo_tail vss 1f $ 10 um
Cw_buf_lo_load buf_lo_load vss 1f $ 10 um

.ends bias
