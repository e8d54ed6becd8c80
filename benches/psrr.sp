* comparator supply rejection bench

* supplies and bias
vsupply vdd 0 {vdd}
iref vdd ibias dc {ibias}
bhalf half 0 v = v(vdd) / 2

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
let supply = vector(2)
let offsets = vector(2)
let worst_error = 0
let index = 0

* find the offset at vdd and at vdd - 0.1 V
while index < 2
  dc vexponent -2 4 0.2
  let last = length(v(inn)) - 1
  let offsets[index] = v(inp)[last] - v(inn)[last]
  let supply[index] = v(vdd)[last]
  let error = abs(v(out)[last] - v(half)[last])
  if error > worst_error
    let worst_error = error
  end
  let lowered = supply[0] - 0.1
  alter vsupply dc = lowered
  destroy all
  let index = index + 1
end

* report the rejection at DC
if worst_error < 1e-3
  let psrr_db = db((supply[0] - supply[1]) / abs(offsets[1] - offsets[0]))
  echo "psrr_db = $&psrr_db"
else
  echo "servo did not settle: out was $&worst_error V from vdd/2"
end
.endc
.end
