Comparator supply current
vsupply vdd 0 {vdd}
iref vdd ibias dc {ibias}

* Hold inp 10 mV above inn so that out is high. The second stage then carries its whole sink current, which is the larger of the two output states.
vinp inp 0 {vcm+0.005}
vinn inn 0 {vcm-0.005}

xdut vdd 0 inp inn ibias out comparator
cload out 0 {cload}

.control
op
let supply_ua = -i(vsupply)*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
