* igwave-cellmodel DC sweep on three axes {{title}}
.include {{models}}
.include {{netlist}}
.temp {{temp}}
.option rshunt=1e10
vdd vdd 0 {{vdd}}
vss vss 0 0
vhigh high 0 {{vdd}}
vlow low 0 0
{{sources}}
{{instances}}
.control
set appendwrite
{{commands}}
quit
.endc
.end
