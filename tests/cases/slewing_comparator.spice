* current source slewing the load through vdd/2, for the delay bench test

* The output takes UP into the load while inp is above inn and DOWN out of it otherwise.
* Each current fades within a few tens of mV of its rail, so the output rests at 0 V or vdd.
.subckt comparator vdd vss inp inn ibias out
rbias ibias vss 1meg

* A leak far below either current gives the output a DC path.
rleak out vss 1e12
bswitch sense vss v = tanh((v(inp) - v(inn)) / 1e-4)
bslew vss out i = UP * (v(sense) > 0 ? v(sense) : 0) * (1 - exp(-(v(vdd) - v(out)) / 0.01))
+ - DOWN * (v(sense) < 0 ? -v(sense) : 0) * (1 - exp(-v(out) / 0.01))
.ends comparator
