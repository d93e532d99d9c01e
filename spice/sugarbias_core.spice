* sugarbias_core
.include ../build/netlist/sugarbias_beta.spice
.include ../build/netlist/sugarbias_resistor.spice
.include ../build/netlist/sugarbias_trimswitch.spice
.include ../build/netlist/sugarbias_cascode.spice
.include ../build/netlist/sugarbias_startup.spice
.include ../build/netlist/sugarbias_powerdown.spice

.subckt sugarbias_core VDD VSS PD VBN VCN VBP TRIM0 TRIM1 TRIM2 TRIM3
xbeta VDD VSS VBN VBP VCN VCR vr pdi sugarbias_beta
xres vr VSS tr0 tr1 tr2 tr3 sugarbias_resistor
xtrim VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 tr0 tr1 tr2 tr3 sugarbias_trimswitch
xcascode VDD VSS VBP VCN VCR sugarbias_cascode
xstartup VDD VSS pdi VBN VBP VCN su sugarbias_startup
xpowerdown VDD VSS PD pdi VBN VBP VCN VCR sugarbias_powerdown

.ends
