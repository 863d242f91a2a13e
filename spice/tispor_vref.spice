.subckt tispor_vref VDD VSS VBP VREF

* mirror from the reference
XMP VREF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference unit, 10 na, large for matching

* threshold device, two 20 um segments
XMN1 VREF VREF mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ w/l 0.9/40 puts vref near 0.47 v at 10 na, the trip about 18 mv above w=1 for the fast fall at ff
XMN2 mid VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ second segment, bins end at l = 20.2 um

* hold against a fast supply fall
XCR VREF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ about 1.5 pf, holds vref while the mirror current sags on a 10 us fall, where 1 pf let it drop 20 mv by 1.29 v at ff_hot

.ends tispor_vref
