rc step response
V1 in 0 pulse(0 0.7 10p 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 10f
.control
tran 1p 100p
wrdata rc_tran.dat v(out)
rusage
.endc
.end
