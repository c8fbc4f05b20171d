plain 1 fF capacitor between a ramped and a held source
vramp a 0 pwl(0 0 200p 0.7 400p 0)
vhold b 0 0.35
c1 a b 1f
.tran 0.2p 400p 0 0.2p
.control
run
wrdata {{output}} v(a) i(vramp) i(vhold)
quit
.endc
.end
