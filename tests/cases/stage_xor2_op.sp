XOR2xp5 operating point with A at 0.3 V, its internal net forced to 0.4 V, Y forced to 0.2 V and B low
.include {{models}}
.include {{netlist}}
.temp {{temp}}
vsupply supply 0 0.7
vground ground 0 0
vdrive a_in 0 0.3
vinternal {{force}} 0 0.4
vforce y_out 0 0.2
xcell ground supply a_in ground y_out XOR2xp5_ASAP7_75t_SL
.control
op
wrdata {{output}} i(vforce)
quit
.endc
.end
