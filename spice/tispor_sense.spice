.subckt tispor_sense VDD VSS PD RUN VSENSE

* hold while pd is high or run is low
* The divider is connected only once the reference runs. Charge that the comparator
* start pushes through the pair's gate capacitance then lands on grounded nodes, and
* the capacitors divide the supply from a clean start.
XPI1 pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only
XPI2 pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only
XHP1 hold RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only
XHP2 hold pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only
XHN1 hold RUN hold_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only
XHN2 hold_stack pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only

* header
XMH top hold VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong enough for pa stack, small well

* discharge
XMD1 top hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only in operation
XMD2 mid hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only in operation
XMD3 VSENSE hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only in operation

* divider stack, each device in its own n-well tied to its source
XM1 mid mid top top sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ w/l 10 carries picoamps at the trip, under 1 na at 1.8 v
XM2 VSENSE VSENSE mid mid sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to xm1 for a ratio of three
XM3 VSS VSS VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to xm1 for a ratio of three

* capacitive divider matched to the stack
XC1 top mid sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 $ sized with xc2 and xc3 for the capacitive tap
XC2 mid VSENSE sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ sized with xc1 and xc3 for the capacitive tap
XC3 VSENSE VSS sky130_fd_pr__cap_mim_m3_1 w=21.85 l=21.85 $ about 0.96 pf, offsets the 61 fF that the drawn VSENSE carries to VSS, at 21.6 um fast rises released early

.ends tispor_sense
