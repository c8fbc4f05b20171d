* three inverters in a chain, the middle nets without parasitics
.subckt CHAIN3 VSS VDD A Y
NM0 n1 A VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 n1 A VDD VDD pmos_rvt L=2e-08 nfin=2
NM2 n2 n1 VSS VSS nmos_rvt L=2e-08 nfin=2
NM3 n2 n1 VDD VDD pmos_rvt L=2e-08 nfin=2
NM4 Y n2 VSS VSS nmos_rvt L=2e-08 nfin=2
NM5 Y n2 VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
