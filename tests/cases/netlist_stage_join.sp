* two inverters, with a parasitic subcircuit of a capacitor alone across two nets
.subckt PM_JOIN%n1 vss 3 2 1
r1 3 1 5.0
r2 1 2 5.0
c1 1 vss 0.01f
.ends
.subckt PM_JOIN%z vss 1 2
c1 1 2 0.01f
.ends
.subckt JOIN VSS VDD A Y
NM0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d A VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_JOIN%n1 vss N_M0_d N_M1_d N_n1_1 PM_JOIN%n1
NM2 Y N_n1_1 VSS VSS nmos_rvt L=2e-08 nfin=2
NM3 Y N_n1_1 VDD VDD pmos_rvt L=2e-08 nfin=2
cc_1 A Y 0.02f
x_PM_JOIN%z vss N_n1_1 Y PM_JOIN%z
.ends
