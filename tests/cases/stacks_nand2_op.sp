NAND2xp5 operating point with A at 0.35 V, its stack net forced to 0.3 V, Y forced to 0.5 V and B high
.include {{models}}
.include {{netlist}}
.temp {{temp}}
vsupply supply 0 0.7
vground ground 0 0
vdrive a_in 0 0.35
vstack {{force}} 0 0.3
vforce y_out 0 0.5
xcell ground supply a_in supply y_out NAND2xp5_ASAP7_75t_R
.control
op
wrdata {{output}} i(vstack) i(vforce)
quit
.endc
.end
