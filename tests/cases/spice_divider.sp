resistor divider operating point
V1 in 0 0.7
R1 in mid 1k
R2 mid 0 1k
.control
op
wrdata {{output}} v(mid) v(in)
.endc
.end
