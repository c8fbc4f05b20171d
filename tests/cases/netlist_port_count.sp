* instance with one node too few for its subcircuit
.subckt PM_BAD%Y vss 1 2 3
r1 1 2 1.0
r2 2 3 1.0
.ends
.subckt BAD VSS VDD A Y
NM0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d A VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_BAD%Y vss Y N_M0_d PM_BAD%Y
.ends
