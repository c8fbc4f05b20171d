* node with no DC solution: the current source turns off above 0.5 V
b1 0 a I = v(a) > 0.5 ? 0 : 2e-3
r1 a 0 1k
c1 a 0 1p
.control
optran 1 1 1 0 0 0
op
wrdata no_solution.dat v(a)
quit
.endc
.end
