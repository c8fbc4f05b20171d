* igwave-cellmodel logic levels {{title}}
.include {{models}}
.include {{netlist}}
.temp {{temp}}
vdd vdd 0 {{vdd}}
vss vss 0 0
{{sources}}
xdut {{nodes}} {{cell}}
.control
set wr_singlescale
set appendwrite
{{vectors}}
quit
.endc
.end
