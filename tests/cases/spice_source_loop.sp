loop of two voltage sources
V1 a 0 0.7
V2 a 0 0.5
R1 a 0 1k
.control
op
wrdata source_loop.dat v(a)
.endc
.end
