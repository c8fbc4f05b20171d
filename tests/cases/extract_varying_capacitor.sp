capacitor of 1 fF times (1 + V / 0.7) from a ramped source to ground
vramp a 0 pwl(0 0 200p 0.7 400p 0)
vhold b 0 0.35
c1 a b 1e-21
bvarying a 0 I={1e-15 * (1 + v(a) / 0.7)} * ddt(v(a))
.tran 0.2p 400p 0 0.2p
.control
run
wrdata {{output}} v(a) i(vramp) i(vhold)
quit
.endc
.end
