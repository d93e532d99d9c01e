* sugarbias
.subckt sugarbias VDD VSS PD ISNK0 ISNK1 ISNK2 ISNK3 ISNK4 ISNK5 ISNK6 ISNK7
+ ISRC0 ISRC1 ISRC2 ISRC3 ISRC4 ISRC5 ISRC6 ISRC7 TRIM0 TRIM1 TRIM2 TRIM3
xcore VDD VSS PD VBN VCN VBP TRIM0 TRIM1 TRIM2 TRIM3 sugarbias_core
xsinks VBN VCN VSS ISNK0 ISNK1 ISNK2 ISNK3 ISNK4 ISNK5 ISNK6 ISNK7 sugarbias_sinks
xsources VDD VBP VSS ISRC0 ISRC1 ISRC2 ISRC3 ISRC4 ISRC5 ISRC6 ISRC7 sugarbias_sources
.ends
