.subckt tispor_vref VDD VSS VBP VREF

* mirror from the reference
XMP VREF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit, 10 na, large for matching

* threshold device, two 20 um segments
XMN1 VREF VREF mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w/l 1/40 puts vref near 0.47 v at 10 na
XMN2 mid VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second segment, bins end at l = 20.2 um

* hold against a fast supply fall
XCR VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, keeps the mirror's coupling from vdd and vbp off vref on a 10 us fall

.ends tispor_vref
