* subcircuit left open
.subckt OPEN VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
