* brown-out monitor supply current bench

* supply and reference
vsupply vdd 0 dc {vdd}
vref vref 0 dc {vref}

* Feed ibias from a PMOS mirror on vdd, as in the ramp benches.
* The reference sink stops at ground, as a real bias source would.
bsink reference 0 i = {ibias} * (1 - exp(-max(v(reference), 0) / 0.05))
xreference reference reference vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xmirror mirror reference vdd vdd sg13_hv_pmos w=2u l=4u ng=1

* Sense the block's own supply and its bias through 0 V sources, so the reference branch is left out.
vblock vdd block 0
vbias mirror ibias 0

* device under test
xdut block 0 vref ibias ok monitor
cload ok 0 {cload}

.control
op

* report only with ok high
let least = 0.9 * v(vdd)
if v(ok) > least
  let supply_ua = (i(vblock) + i(vbias)) * 1e6
  echo "supply_ua = $&supply_ua"
else
  let level = v(ok)
  echo "ok is low at $&level V, so the supply current is not read"
end
.endc
.end
