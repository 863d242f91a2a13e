.subckt tispor_bias VDD VSS PD VBP VBN RUN

* pmos mirror
Xmirror_diode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit, 100 um2 for matching and for its gate to well capacitance
Xmirror_out VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit, 1:1 with the diode

* ratio pair, 3x3 centroid around pair_c
Xpair_c VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, weak inversion at 10 na
Xpair_nw VBP VBN pair_source VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, eight give the 1:8 ratio
Xpair_n VBP VBN pair_source VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, eight give the 1:8 ratio
Xpair_ne VBP VBN pair_source VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, eight give the 1:8 ratio
Xpair_w VBP VBN pair_source VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, eight give the 1:8 ratio
Xpair_e VBP VBN pair_source VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, eight give the 1:8 ratio
Xpair_sw VBP VBN pair_source VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, eight give the 1:8 ratio
Xpair_s VBP VBN pair_source VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, eight give the 1:8 ratio
Xpair_se VBP VBN pair_source VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, eight give the 1:8 ratio

* resistor bounds
* The kit's res_xhigh_po has negative resistance at a few hundred volts across a segment, so a node
* thrown there by one long step runs away (to 6.5 MV from a start at 1000 V). A drain junction to VDD
* on every node of both chains, and one to VSS on every inner node, leaves no such solution.
Xbound_loop_up_00 pair_source VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, only its drain junction counts, leaks 3 pa at 70 c
Xbound_loop_up_01 res_1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_up_02 res_2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_up_03 res_3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_up_04 res_4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_up_05 res_5 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_up_06 res_6 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_up_07 res_7 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_up_08 res_8 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_up_09 res_9 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_down_01 res_1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, only its drain junction counts, leaks under 2 pa at 70 c
Xbound_loop_down_02 res_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_down_03 res_3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_down_04 res_4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_down_05 res_5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_down_06 res_6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_down_07 res_7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_down_08 res_8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_loop_down_09 res_9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_up_00 sense_source VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, only its drain junction counts, leaks 3 pa at 70 c
Xbound_sense_up_01 sense_res_1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_up_02 sense_res_2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_up_03 sense_res_3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_up_04 sense_res_4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_up_05 sense_res_5 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_up_06 sense_res_6 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_up_07 sense_res_7 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_up_08 sense_res_8 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_up_09 sense_res_9 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_down_01 sense_res_1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, only its drain junction counts, leaks under 2 pa at 70 c
Xbound_sense_down_02 sense_res_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_down_03 sense_res_3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_down_04 sense_res_4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_down_05 sense_res_5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_down_06 sense_res_6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_down_07 sense_res_7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_down_08 sense_res_8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound
Xbound_sense_down_09 sense_res_9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bound

* degeneration, 10 x 90 um
Xres_01 pair_source res_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 900 um in ten 90 um segments gives 10 na at tt
Xres_02 res_1 res_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xres_03 res_2 res_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xres_04 res_3 res_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xres_05 res_4 res_5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xres_06 res_5 res_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xres_07 res_6 res_7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xres_08 res_7 res_8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xres_09 res_8 res_9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xres_10 res_9 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=90

* power-down
Xpd_inv_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
Xpd_inv_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
Xpd_vbp VBP pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, leaks picoamps into vbp when open
Xpd_vbn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
Xpd_sense sense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low leakage
* the detector mirror would keep its running level through a short pulse
Xpd_sense_gate sense_gate pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the detector mirror while pd is high

* start-up kick, on while sense is low
* The kick pre-positions both loop nodes instead of pulling them to a rail. While it is on,
* a wide replica diode sits on each node, so vbp and vbn stop within about 0.1 v of their running levels
* however late the run detector answers, and the loop starts without overshoot.
Xkick_switch0 VBP kick kick_s1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of eight 0.5/20 segments, a weak 0.5/160 pull, so the replica and not the pull sets vbp
Xkick_switch1 kick_s1 kick kick_s2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment
Xkick_switch2 kick_s2 kick kick_s3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment
Xkick_switch3 kick_s3 kick kick_s4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment
Xkick_switch4 kick_s4 kick kick_s5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment
Xkick_switch5 kick_s5 kick kick_s6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment
Xkick_switch6 kick_s6 kick kick_s7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment
Xkick_switch7 kick_s7 kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment
Xkick_replica kick_rep VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ w/l 20 against the unit's 4, holds vbp about 85 mv beyond its running level at tt while the kick pulls
Xkick_rep_switch VBP kick kick_rep VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vbp up to vdd - vt
Xkick_inv_p kick_b kick VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xkick_inv_n kick_b kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* the replica opens one gate after the feed has closed, so the feed never charges vbn alone
Xkick_late_p kick_late kick_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xkick_late_n kick_late kick_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xkick_vbn kick_vbn_src VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ w/l 40, ten times the mirror unit's w/l, fed from the pre-positioned vbp
Xkick_vbn_gate VBN kick_b kick_vbn_src VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
Xkick_vbn_replica kick_vbn_rep VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16 $ w/l 10, ten nmos units, carries the ten-unit feed
Xkick_vbn_switch VBN kick_late kick_vbn_rep VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum resistance for the replica, opens after the feed
Xkick_nor_pa kick_stack PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xkick_nor_pb kick running kick_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xkick_nor_na kick PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xkick_nor_nb kick running VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* run detector
* Both sides of the comparison are taken from vbn, so a vbn that still lags a kicked
* vbp reads as too little current. The chain's current, mirrored, is weighed against one
* nmos unit over its own copy of the resistor. With vbn forced and swept over 8 ms at tt
* (tests/cases/run_detector_trip.sp), sense rose where an nmos unit carried 1.02 of its
* running current and fell at 0.49, so the kick must carry the loop above its running level.
* PD charges sense_gate to VDD, and the chain must bring it down after a wake-up. With four
* units in the chain and 160 um2 of gate on sense_gate, RUN came 100 us after a wake-up at
* 1.15 V at ss_cold, and at ss_cross the longer kick charged VREF to 0.565 V, which held the
* decision bad until READY. Two units carry twice the current into 94 um2. Shorter devices
* would be smaller still, but 2.5 um lengths left sense at 0.6 V while running in one mismatch
* sample at tt.
Xsense_ref_1 sense_gate VBN sense_ref_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, two in series carry about half
Xsense_ref_2 sense_ref_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, two in series carry about half
Xsense_diode sense_gate sense_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7.8 l=5 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ w 7.8 trims the mirror gain, rising trip 1.02 of the running current at tt
Xsense_mirror sense_top sense_gate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about two thirds of the diode, so about a third of the running current while the loop runs
Xsense_hyst sense_hyst sense_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about a fifth of the mirror's current (0.84 against 3.7 na at tt), sets the falling trip at 0.49
Xsense_switch sense_top sense_inv sense_hyst VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsense_cascode sense VSS sense_top VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at vss, so the detector works down to about 1 v
Xsense_pair sense VBN sense_source VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, matched to the ratio pair
Xsense_res_01 sense_source sense_res_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90 $ same segments as the loop resistor
Xsense_res_02 sense_res_1 sense_res_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xsense_res_03 sense_res_2 sense_res_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xsense_res_04 sense_res_3 sense_res_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xsense_res_05 sense_res_4 sense_res_5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xsense_res_06 sense_res_5 sense_res_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xsense_res_07 sense_res_6 sense_res_7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xsense_res_08 sense_res_7 sense_res_8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xsense_res_09 sense_res_8 sense_res_9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xsense_res_10 sense_res_9 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
Xsense_cap sense VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ outweighs the inverter gate, keeps sense low on a fast vdd ramp

* stall detector
* A loop left with vbp low and vbn near VSS carries almost no current, yet the run detector's mirror
* keeps its last level and held sense high for over 380 us in such a state. A small copy of the pmos
* unit from vbp against a quarter nmos unit from vbn pulls stalled high whenever vbn lags vbp.
Xstall_source stalled VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ w/l a sixteenth of the mirror unit, 1.1 na at tt
Xstall_sink_1 stalled VBN stall_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, four in series carry a quarter, twice the source
Xstall_sink_2 stall_1 VBN stall_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, four in series carry a quarter, twice the source
Xstall_sink_3 stall_2 VBN stall_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, four in series carry a quarter, twice the source
Xstall_sink_4 stall_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, four in series carry a quarter, twice the source

* run output
Xsense_inv_p sense_inv sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsense_inv_n sense_inv sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, keeps sense_inv high at low vdd
Xrunning_nor_pa running_stack stalled VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrunning_nor_pb running sense_inv running_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrunning_nor_na running sense_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrunning_nor_nb running stalled VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrunning_inv_p running_b running VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrunning_inv_n running_b running VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrun_nor_pa run_stack PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, run stays low before vdd is valid
Xrun_nor_pb RUN running_b run_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, run stays low before vdd is valid
Xrun_nor_na RUN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, drives a few gates
Xrun_nor_nb RUN running_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, drives a few gates

.ends tispor_bias
