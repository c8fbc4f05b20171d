* parasitic subcircuit that calls itself
.subckt PM_LOOP%Y vss 1 2
r1 1 2 1.0
x1 vss 1 2 PM_LOOP%Y
.ends
.subckt LOOP VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_LOOP%Y vss Y N_1 PM_LOOP%Y
.ends
