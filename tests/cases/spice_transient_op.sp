* node with no DC solution, left to ngspice's transient operating point
b1 0 a I = v(a) > 0.5 ? 0 : 2e-3
r1 a 0 1k
c1 a 0 1p
.control
optran 1 1 1 1e-11 1e-9 0
op
wrdata transient_op.dat v(a)
quit
.endc
.end
