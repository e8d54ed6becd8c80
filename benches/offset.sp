* comparator input offset bench

* supplies and bias
vsupply vdd 0 {vdd}
iref vdd ibias dc {ibias}
vhalf half 0 {vdd/2}

* device under test
xdut vdd 0 inp inn ibias out comparator
cload out 0 {cload}

* common-mode input
vinp inp 0 dc {vcm}

* Servo: a bench-only error amplifier drives inn through a large inductor and holds out at vdd/2.
* Its gain is 10^v(exponent), swept up from 1e-2 to 1e4 so that each point starts from a converged one.
vexponent exponent 0 dc -2
vhold hold 0 dc {vcm}
bservo drive 0 v = v(hold) + pwr(10, v(exponent)) * (v(out) - v(half))
lservo drive inn 1e6
cservo inn 0 1

.control
dc vexponent -2 4 0.2
let last = length(v(inn)) - 1
let error = abs(v(out)[last] - v(half)[last])

* report the offset with its sign
if error < 1e-3
  let offset_mv = (v(inp)[last] - v(inn)[last]) * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "servo did not settle: out is $&error V from vdd/2"
end
.endc
.end
