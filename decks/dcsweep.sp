* igwave-cellmodel DC sweep {{title}}
.include {{models}}
.include {{netlist}}
.temp {{temp}}
.option {{options}}
vdd vdd 0 {{vdd}}
vss vss 0 0
vhigh high 0 {{vdd}}
vlow low 0 0
{{sources}}
{{instances}}
.dc vsweep 0 {{last}} 1
.control
optran 1 1 1 0 0 0
run
wrdata {{output}} {{vectors}}
quit
.endc
.end
