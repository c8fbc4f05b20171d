* igwave-cellmodel capacitance ramp {{title}}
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
.tran {{step}} {{stop}} 0 {{step}}
.control
optran 1 1 1 0 0 0
run
wrdata {{output}} {{vectors}}
quit
.endc
.end
