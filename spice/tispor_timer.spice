.subckt tispor_timer VDD VSS PD VBP VBN CLRB RUN TDONE

* charging source and capacitor
XMS ramp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit, 10 na tracks the settling
XCT ramp VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ about 1.57 pf, ready 51 us after a wake-up at tt and 80 us at ss_cold with the core extracted, after VREF and the comparator have settled at every corner

* reset request from pd, clrb low or run low
XIC1 clear_n CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XIC2 clear_n CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XIR1 run_n RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XIR2 run_n RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XNP1 np1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pmos doubled
XNP2 np2 clear_n np1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pmos doubled
XNP3 idle run_n np2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pmos doubled
XNN1 idle PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XNN2 idle clear_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XNN3 idle run_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XRI1 reset idle VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XRI2 reset idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* unstarved discharge
XMD ramp reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the 1.57 pf of xct within a few tens of nanoseconds

* starved detector
XSP0 sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit, limits the crowbar current
XSP1 full_n ramp sp0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small input load
XSN1 full_n ramp sn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small input load
XSN0 sn0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three units, outruns xsp0 so the trip sits near vtn

* unstarved hold of full_n during reset
XMR full_n idle VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ overrides the starved pull-down

* tdone = nor(full_n, reset)
XOP1 op1 full_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pmos doubled
XOP2 TDONE reset op1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pmos doubled
XON1 TDONE full_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XON2 TDONE reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends tispor_timer
