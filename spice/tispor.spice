.subckt tispor VDD VSS PD nRST BOD READY

XBIAS VDD VSS PD VBP VBN RUN tispor_bias
XSENSE VDD VSS PD RUN VSENSE tispor_sense
XVREF VDD VSS VBP VREF tispor_vref
XCOMP VDD VSS PD VBP BOOST VSENSE VREF HYST CMP tispor_comp
XCOARSE VDD VSS CLRB tispor_coarse
XTIMER VDD VSS PD VBP VBN CLRB RUN TDONE tispor_timer
XOUT VDD VSS PD VBP BOOST CMP CLRB TDONE HYST nRST BOD READY tispor_output

* estimated wire loads until the top level is drawn
Cw_vbp VBP VSS 30f $ estimate, runs to five blocks
Cw_vbn VBN VSS 10f $ estimate
Cw_run RUN VSS 10f $ estimate, runs to three blocks
Cw_clrb CLRB VSS 15f $ estimate, runs to two blocks
Cw_vsense VSENSE VSS 5f $ estimate, short, sized into the sense divider
Cw_vref VREF VSS 5f $ estimate, short
Cw_cmp CMP VSS 5f $ estimate, short
Cw_hyst HYST VSS 5f $ estimate, short
Cw_boost BOOST VSS 10f $ estimate, runs to two blocks
Cw_tdone TDONE VSS 5f $ estimate
Cw_pd PD VSS 20f $ estimate, runs to five blocks

.ends tispor
