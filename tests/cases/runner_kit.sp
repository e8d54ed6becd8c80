hv nmos operating point for the runner test

* models
.lib cornerMOShv.lib mos_tt

* one diode-connected device at 1 uA
i1 0 d dc 1u
x1 d d 0 0 sg13_hv_nmos w=2u l=1u ng=1

.control
op
let vgs = v(d)
print vgs
.endc
.end
