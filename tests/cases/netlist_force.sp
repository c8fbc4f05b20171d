* forcing source on the internal net of BUFx8_ASAP7_75t_SL
.include {{models}}
.include {{netlist}}
.temp 25
vdd vdd 0 0.7
vss vss 0 0
va a 0 0
xdut vss vdd a y BUFx8_ASAP7_75t_SL
vforce {{force}} 0 0.35
.control
set wr_singlescale
op
wrdata force.dat i(vforce) v({{probe}})
quit
.endc
.end
