* the generator with one net too few
xdut vdd 0 pd sugarbias
.end
