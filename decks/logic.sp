* igwave-cellmodel logic levels {{title}}
.include {{models}}
.include {{netlist}}
.temp {{temp}}
.option abstol=1e-11
vdd vdd 0 {{vdd}}
vss vss 0 0
{{sources}}
xdut {{nodes}} {{cell}}
.control
set wr_singlescale
set appendwrite
optran 1 1 1 0 0 0
{{vectors}}
quit
.endc
.end
