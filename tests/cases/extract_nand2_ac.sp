NAND2xp5 output capacitance by small-signal analysis, A at 0.35 V and B high
.include {{models}}
.include {{netlist}}
.temp {{temp}}
vsupply supply 0 0.7
vground ground 0 0
vdrive a_in 0 0.35
* Y biased at 10% to 90% of VDD in 0.07 V steps, one cell each
vforce1 y1 0 dc 0.07 ac 1
vforce2 y2 0 dc 0.14 ac 1
vforce3 y3 0 dc 0.21 ac 1
vforce4 y4 0 dc 0.28 ac 1
vforce5 y5 0 dc 0.35 ac 1
vforce6 y6 0 dc 0.42 ac 1
vforce7 y7 0 dc 0.49 ac 1
vforce8 y8 0 dc 0.56 ac 1
vforce9 y9 0 dc 0.63 ac 1
xcell1 ground supply a_in supply y1 NAND2xp5_ASAP7_75t_R
xcell2 ground supply a_in supply y2 NAND2xp5_ASAP7_75t_R
xcell3 ground supply a_in supply y3 NAND2xp5_ASAP7_75t_R
xcell4 ground supply a_in supply y4 NAND2xp5_ASAP7_75t_R
xcell5 ground supply a_in supply y5 NAND2xp5_ASAP7_75t_R
xcell6 ground supply a_in supply y6 NAND2xp5_ASAP7_75t_R
xcell7 ground supply a_in supply y7 NAND2xp5_ASAP7_75t_R
xcell8 ground supply a_in supply y8 NAND2xp5_ASAP7_75t_R
xcell9 ground supply a_in supply y9 NAND2xp5_ASAP7_75t_R
.control
ac lin 1 1e9 1e9
wrdata {{output}} i(vforce1) i(vforce2) i(vforce3) i(vforce4) i(vforce5) i(vforce6) i(vforce7) i(vforce8) i(vforce9)
quit
.endc
.end
