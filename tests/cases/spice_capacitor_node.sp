node reached only through capacitors
V1 in 0 0.7
R1 in mid 1k
R2 mid 0 1k
C1 mid float 1f
C2 float 0 1f
.control
op
wrdata capacitor_node.dat v(mid) v(float)
.endc
.end
