* comparator CMRR bench

* supplies and bias
vsupply vdd 0 {vdd}
iref vdd ibias dc {ibias}
vhalf half 0 {vdd/2}

* device under test
xdut vdd 0 inp inn ibias out comparator
cload out 0 {cload}

* common-mode input
vinp inp 0 dc 0.9

* Servo: a bench-only error amplifier drives inn through a large inductor and holds out at vdd/2.
* Its gain is 10^v(exponent), swept up from 1e-2 to 1e4 so that each point starts from a converged one.
* It is referred to inp, so the held offset follows the common mode.
vexponent exponent 0 dc -2
bservo drive 0 v = v(inp) + pwr(10, v(exponent)) * (v(out) - v(half))
lservo drive inn 1e6
cservo inn 0 1

.control
* Ramp the servo at each common mode from 0.9 V to 1.5 V in 50 mV steps, in one nested sweep.
dc vexponent -2 4 0.2 vinp 0.9 1.5 0.05
let ramp = 31
let steps = 13
let ends = (vector(steps) + 1) * ramp - 1
let offsets = vector(steps)
let errors = vector(steps)
let index = 0
while index < steps
  let point = ends[index]
  let offsets[index] = v(inp)[point] - v(inn)[point]
  let errors[index] = abs(v(out)[point] - v(half)[point])
  let index = index + 1
end
let worst_error = vecmax(errors)

* report the whole range and the worst 50 mV step
if worst_error < 1e-3
  let cmrr_db = db(0.6 / abs(offsets[steps - 1] - offsets[0]))
  echo "cmrr_db = $&cmrr_db"
  let changes = abs(offsets[1, steps - 1] - offsets[0, steps - 2])
  let cmrr_db = db(0.05 / vecmax(changes))
  echo "cmrr_db = $&cmrr_db"
else
  echo "servo did not settle: out was $&worst_error V from vdd/2"
end
.endc
.end
