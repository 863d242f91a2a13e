.subckt tispor_coarse VDD VSS CLRB

* ratio comparator
* the pull-up sees the whole supply and the l=40 pull-down runs in strong
* inversion, so sense trips where the two currents cross (about 0.94 V at tt).
Xpullup sense VSS VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ sets the level against the l=40 pull-down
Xhysteresis sense sense_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 mV of hysteresis
Xswitch sense enable ratio_top VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.5 for low leakage when off
Xswitch_slow sense low_supply ratio_top VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.5 for low leakage when off
Xratio1 ratio_top VDD ratio_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ w above 0.42 for the ss model
Xratio2 ratio_mid VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second half of l=40

* power-up hold
* the long channel fills through ratio_top on a fast rise and would lift sense.
* pump is high during any rise, so both nodes are held low meanwhile.
Xrise_hold sense pump VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the coupling at 10 us ramps
Xrise_hold_top ratio_top pump VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the coupling at 10 us ramps

* output buffer
Xbuffer1p sense_b sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short for a fast fall
Xbuffer1n sense_b sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xbuffer2p CLRB sense_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 28 fF
Xbuffer2n CLRB sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives about 28 fF

* enable while low or falling
Xnand1 enable falling_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.35 trims ff leakage
Xnand2 enable sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.35 trims ff leakage
Xnand3 enable falling_b nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xnand4 nand_mid sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* displacement pump
* a falling supply drags pump below VSS through the capacitor, and the sink
* carries the displacement current into the mirror.
Xpump_cap pump VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, 36 pA at 0.18 V/ms
Xpump_clamp pump pump VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps pump near VSS after a rise
Xsink pump_sink VSS pump VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt conducts on a small negative swing
Xsink_load pump_sink pump_sink VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror input, l=1 for low leakage

* falling flag
Xmirror1 falling pump_sink VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror gain of two
Xmirror2 falling pump_sink VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror gain of two
* the reset leaks freely at rest, turns off while pump is below VSS and
* conducts hard on the next rise.
Xfall_reset falling pump VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the mirrored sink leakage
Xfall_cap falling VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF against coupling to VDD
Xfall_invp falling_b falling VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xfall_invn falling_b falling VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5 for low leakage

* slow supply detector
* very slow falls at ff give less pump current than the lvt leakage, so the
* stack enables the comparator below about 1.4 V.
Xstack1 stack1 stack1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three drops set about 1.4 V
Xstack2 stack2 stack2 stack1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three drops set about 1.4 V
Xstack3 stack stack stack2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three drops set about 1.4 V
Xstack_leak stack VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leakage bias for the stack
Xlow_up low_supply pump_sink VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the sink leakage
Xlow_down1 low_supply stack low_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pair cuts leakage
Xlow_down2 low_mid stack VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pair cuts leakage

.ends tispor_coarse
