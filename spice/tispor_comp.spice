.subckt tispor_comp VDD VSS PD VBP BOOST INP INN HYST OUT

* fixed tail, four units
XMT1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit
XMT2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit
XMT3 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit
XMT4 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit

* switched hysteresis unit
* While good the unit is dumped through a copy of the input device instead of joining the
* tail, and the boost is dumped the same way while bad. Each switched node then sits near the
* tail's potential in both states, so a switch closing onto the tail moves no charge out of it.
* Charge drawn from the tail lowers the pair's current before the load mirror can follow, and
* that turned a slow rise through the rising threshold back to bad several times.
XMH hyst_src VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit, a quarter of the tail, 67 to 72 mv of hysteresis at the five corners
XSB hyst_src hyst_b diode VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, holds the bad decision
XSG hyst_src HYST hyst_dump VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, dumps the unit while good
XSD VSS INN hyst_dump hyst_dump sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter-width copy of the input device in its own n-well, holds hyst_dump near the tail

* fall-rate boost
* The replica holds xbn at a tenth of a unit of rest current, so the boost grows from the
* first tens of millivolts of a fall instead of after a dead band. xbd takes the current of
* a rise and returns the capacitor node to its rest level afterwards.
XBC VDD fall sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, 177 na on a 10 us fall at tt
XBF1 boost_feed VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series carry about a tenth of the reference unit
XBF2 boost_bias VBP boost_feed VDD sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second segment
XBR1 boost_bias boost_bias boost_rep VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xbn
XBR2 boost_rep boost_rep VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xbd
XBN BOOST boost_bias fall VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xbr1
XBD fall fall VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xbr2

* boost mirror
* Every copy is the same w=1 unit, because pfet_01v8 threshold moves with width at these
* sizes and a wider device does not mirror in proportion.
XBP BOOST BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, short for a small gate
XBT1 boost_tail BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XBT2 boost_tail BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XBT3 boost_tail BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XBT4 boost_tail BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XBT5 boost_tail BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XBS boost_tail HYST tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open while bad so the hysteresis keeps its share
XBSW boost_tail hyst_b boost_dump VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, dumps the tail boost while bad
XBSD VSS INN boost_dump boost_dump sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter-width copy of the input device in its own n-well, holds boost_dump near the tail

* fall feed-forward
* Three quarters of a unit of the boost go to the side that holds reset while the decision is
* good. They offset the sag of vref, the lag of the capacitive tap and the pair's delay on a
* fast fall, and at rest they shift the falling threshold by about 3 mV. It is steered to VSS
* while bad instead of left open, because an open drain charges to VDD and would dump that
* charge into the diode node as the decision turns good.
XBL1 boost_lead BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=1 against the unit's 0.5 gives about a quarter
XBL2 boost_lead BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second quarter
XBL3 boost_lead BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ third quarter, a fourth asserts early at ff_cross
XBLS boost_lead HYST diode VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open while bad
XBLD boost_lead hyst_b VSS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, sinks the feed-forward current while bad

* input pair in its own n-well
XM1 diode INP tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ w/l 20 keeps the tail in saturation at the trip
XM2 OUT INN tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to xm1

* load mirror
XML1 diode diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 20 na, matched
XML2 OUT diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xml1

* hysteresis select
XIP hyst_b HYST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only
XIN hyst_b HYST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leakage only

* hysteresis switch kick
* Switching HYST and hyst_b pushes OUT about 20 mV back towards the old decision, four times the
* schmitt trigger's hysteresis referred to OUT, and a slow ramp then released nRST twice. This
* gate on hyst_b pushes OUT the other way, towards the new decision.
XKC OUT hyst_b OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, about 1 ff of gate

* power-down clamp to bad
XMC OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps out small

.ends tispor_comp
