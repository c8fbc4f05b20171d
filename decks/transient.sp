* igwave-cellmodel transient {{title}}
.include {{models}}
.include {{netlist}}
.temp {{temp}}
vdd vdd 0 {{vdd}}
vss vss 0 0
vhigh high 0 {{vdd}}
vlow low 0 0
{{sources}}
{{instances}}
{{load}}
.tran {{step}} {{stop}} 0 {{step}}
.control
optran 1 1 1 0 0 0
run
wrdata {{output}} {{vectors}}
quit
.endc
.end
