* sugarbias_core
.include ../build/netlist/sugarbias_beta.spice
.include ../build/netlist/sugarbias_resistor.spice
.include ../build/netlist/sugarbias_cascode.spice
.include ../build/netlist/sugarbias_startup.spice
.include ../build/netlist/sugarbias_powerdown.spice

.subckt sugarbias_core VDD VSS PD VBN VCN VBP
xbeta VDD VSS VBN VBP VCN VCR vr sugarbias_beta
xres vr VSS sugarbias_resistor
xcascode VDD VSS VBP VCN VCR sugarbias_cascode
xstartup VDD VSS pdi VBN VBP VCN sugarbias_startup
xpowerdown VDD VSS PD pdi VBN VBP VCN VCR sugarbias_powerdown

* estimated wire loads, met1 at 0.1 fF/um
* vbn, 150 um
cw_vbn VBN VSS 15f
* vbp, 200 um
cw_vbp VBP VSS 20f
* vcn, 150 um
cw_vcn VCN VSS 15f
* vcr, 60 um
cw_vcr VCR VSS 6f
* vr, 60 um
cw_vr vr VSS 6f
* pdi, 100 um
cw_pdi pdi VSS 10f
.ends
