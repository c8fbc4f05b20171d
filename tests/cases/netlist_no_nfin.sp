* transistor with no fin count
.subckt NOFIN VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
