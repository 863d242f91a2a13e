.subckt tispor_comp VDD VSS PD VBP INP INN HYST OUT

* fixed tail, four units
XMT1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit
XMT2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit
XMT3 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit
XMT4 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit

* switched hysteresis unit
XMH hyst_src VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit, a fifth of the tail for about 60 mv of hysteresis
XSG hyst_src HYST tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, joins the tail while good
XSB hyst_src hyst_b diode VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, holds the bad decision

* input pair in its own n-well
XM1 diode INP tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ w/l 20 keeps the tail in saturation at the trip
XM2 OUT INN tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to xm1

* load mirror
XML1 diode diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 20 na, matched
XML2 OUT diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xml1

* hysteresis select
XIP hyst_b HYST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only
XIN hyst_b HYST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only

* power-down clamp to bad
XMC OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps out small

.ends tispor_comp
