* sugarbias_core
.include ../build/netlist/sugarbias_beta.spice
.include ../build/netlist/sugarbias_resistor.spice
.include ../build/netlist/sugarbias_cascode.spice
.include ../build/netlist/sugarbias_startup.spice
.include ../build/netlist/sugarbias_powerdown.spice

.subckt sugarbias_core VDD VSS PD VBN VCN VBP
xbeta VDD VSS VBN VBP VCN VCR vr pdi sugarbias_beta
xres vr VSS sugarbias_resistor
xcascode VDD VSS VBP VCN VCR sugarbias_cascode
xstartup VDD VSS pdi VBN VBP VCN su sugarbias_startup
xpowerdown VDD VSS PD pdi VBN VBP VCN VCR sugarbias_powerdown

.ends
