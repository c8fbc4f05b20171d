single asap7 nmos operating point
.include {{modelcard}}
.temp 25
VD d 0 0.7
VG g 0 0.7
NM1 d g 0 0 nmos_rvt L=2e-08 nfin=3
.control
op
wrdata asap7_nmos.dat v(d) i(VD)
.endc
.end
