.subckt tispor_output VDD VSS PD VBP BOOST CMP CLRB TDONE HYST nRST BOD READY

* gain stage
* The cascode (gate at VSS) keeps the large drain of the L=5 source off the
* gain node, so the weak bias current only has to slew a few fF.
Xgain_top gain CMP gain_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four minimum, trip near 0.6 V with little load on CMP
Xgain_middle gain_stack CMP gain_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four minimum
Xgain_lower gain_stack2 CMP gain_stack3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four minimum
Xgain_bottom gain_stack3 CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four minimum
Xsource_a source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror unit, I0
Xsource_b source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit, 2 I0 for slew
Xcascode gain VSS source VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, holds source near 1 V
Xgain_boost_a gain BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost mirror unit, speeds the rise of gain on a fast fall
Xgain_boost_b gain BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost mirror unit

* schmitt trigger
* The pull-ups are current-limited from VBP to hold the rising threshold near
* 0.5 V. The feedback branch adds pull-up while the decision is good.
Xtrigger_n trigger gain VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, minimum load on gain
Xtrigger_p trigger_top gain VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small load on gain
Xtrigger_limit trigger VBP trigger_top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 14 nA from VBP, falling threshold
Xboost_limit boost_top VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 14 nA from VBP, sets hysteresis
Xboost trigger bad boost_top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* decision
Xbad_n bad trigger VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbad_p bad trigger VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xgood_n good bad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xgood_p good bad VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xhyst_n HYST good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 fF load
Xhyst_p HYST good VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n

* clear
Xclear_n clear CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xclear_p clear CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n

* ready gate
Xdone_n1 done TDONE done_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdone_n2 done_stack CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdone_p1 done TDONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdone_p2 done CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xarm_n1 arm done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xarm_n2 arm PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide, closes the latches ahead of the gain park
Xarm_p1 arm_stack done VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xarm_p2 arm PD arm_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair

* reset latch
* Transmission-gate latch. rst_store is always on one conducting gate, from
* the input inverter while arm is high or from the feedback inverter while it
* is low, and the clear keeper holds the pull-up stack node in both states.
Xrst_enb_n rst_enable_b arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrst_enb_p rst_enable_b arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xrst_en_n rst_enable rst_enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrst_en_p rst_enable rst_enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xrst_in_n rst_in good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate load only on good
Xrst_in_p rst_in good VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xrst_pass_n rst_store rst_enable rst_in VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrst_pass_p rst_store rst_enable_b rst_in VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrst_hold_n rst_store rst_enable_b rst_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrst_hold_p rst_store rst_enable rst_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrst_q_p1 rst_q_stack clear VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xrst_q_p2 rst_q rst_store rst_q_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
Xrst_q_keep rst_q_stack clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the stack node during clear
Xrst_q_n1 rst_q rst_store VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrst_q_n2 rst_q clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, unstarved clear
Xrst_fb_n rst_fb rst_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrst_fb_p rst_fb rst_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xrst_store_cap rst_store VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, 45 fF at cap low, so 10 fC moves the node by at most 0.22 V
Xrst_q_cap rst_q VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, to VSS because clear holds rst_q low through power-up
Xrst_fb_cap rst_fb VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF

* brown-out latch
* Same structure with its own enable pair. Clear and the closed enable each
* pull both stack nodes low, so no stack node floats.
Xbod_enb_n bod_enable_b arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbod_enb_p bod_enable_b arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xbod_en_n bod_enable bod_enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbod_en_p bod_enable bod_enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xbod_in_n bod_in bad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate load only on bad
Xbod_in_p bod_in bad VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xbod_pass_n bod_store bod_enable bod_in VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbod_pass_p bod_store bod_enable_b bod_in VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbod_hold_n bod_store bod_enable_b bod_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbod_hold_p bod_store bod_enable bod_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* BOD is low whenever READY is, so the closed enable forces bod_q low and cuts
* its pull-up (PD acts through arm). With one closed state, a retried time
* step cannot settle the latch on a loaded one.
Xbod_q_p1 bod_q_stack1 clear VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series three
Xbod_q_p2 bod_q_stack2 bod_enable_b bod_q_stack1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series three
Xbod_q_p3 bod_q bod_store bod_q_stack2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series three
Xbod_q_keep1 bod_q_stack1 clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the stack node during clear
Xbod_q_keep2 bod_q_stack2 clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the stack node during clear
Xbod_q_keep3 bod_q_stack2 bod_enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the stack node while closed
Xbod_q_n1 bod_q bod_store VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbod_q_n2 bod_q clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, unstarved clear
Xbod_q_n3 bod_q bod_enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, direct to VSS
Xbod_fb_n bod_fb bod_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbod_fb_p bod_fb bod_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n

* power-down park
* The park waits for the reset latch to close, so a power-down never reaches
* nRST through the decision path.
Xpark_n1 park_b PD park_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpark_n2 park_stack rst_enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpark_p1 park_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpark_p2 park_b rst_enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpark gain park_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small load on gain

* output drivers
Xrst_pre_n rst_pre rst_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrst_pre_p rst_pre rst_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xrst_out_n nRST rst_pre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 55 fF in about 1 ns
Xrst_out_p nRST rst_pre VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 55 fF in about 1 ns
Xbod_pre_n bod_pre bod_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbod_pre_p bod_pre bod_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xbod_out_n BOD bod_pre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 55 fF in about 1 ns
Xbod_out_p BOD bod_pre VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 55 fF in about 1 ns
Xready_pre_n ready_pre arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xready_pre_p ready_pre arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with n
Xready_out_n READY ready_pre VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 55 fF in about 1 ns
Xready_out_p READY ready_pre VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 55 fF in about 1 ns

.ends tispor_output
