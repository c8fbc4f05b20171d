* inverter with parasitic subcircuits, continuation lines and inline comments
.subckt PM_RCINV%A vss 5 2 3
c1 1 vss 0.01f $X=0.01 $Y=0.02
r1 5 1 10.5 $w=1e-08
r2 1 2 4.2 $w=1e-08 $l=1e-08
+ $X=0.01 $Y=0.03
r3 1 3 4.2
.ends
.subckt PM_RCINV%Y vss 7 2 3
c1 1 vss 0.02f
r1 2 1 0.2
r2 3 1
+ 0.2 $layer=M1
r3 1 4 3.0
r4 4 7 3.0
.ends
.subckt RCINV VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2 $X=0.071
NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08
+ nfin=2 $X=0.071 $Y=0.189
x_PM_RCINV%A vss A N_M0_g N_M1_g PM_RCINV%A
x_PM_RCINV%Y vss Y N_M0_d N_M1_d
+ PM_RCINV%Y
cc_1 N_M0_g N_M0_d 0.05f
cc_2 N_M1_g N_M1_d 0.05f
.ends
