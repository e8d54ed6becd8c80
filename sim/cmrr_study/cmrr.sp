Comparator CMRR study, signed offset over the common-mode range
.include setup.inc
.include comparator.spice

* supplies and bias
vsupply vdd 0 {vdd}
iref vdd ibias dc {ibias}
vhalf half 0 {vdd/2}

* device under test
xdut vdd 0 inp inn ibias out comparator
cload out 0 {cload}

* common-mode input
vinp inp 0 dc 0.9

* Servo as in the cmrr bench, so that the offsets match the signoff method.
vexponent exponent 0 dc -2
bservo drive 0 v = v(inp) + pwr(10, v(exponent)) * (v(out) - v(half))
lservo drive inn 1e6
cservo inn 0 1

.control
dc vexponent -2 4 0.2 vinp 0.9 1.5 0.05

* collect the settled offset at each common mode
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

* report the signed change over the range and the largest step
let low_uv = offsets[0] * 1e6
let change_uv = (offsets[steps - 1] - offsets[0]) * 1e6
let changes = abs(offsets[1, steps - 1] - offsets[0, steps - 2])
let step_uv = vecmax(changes) * 1e6
if worst_error < 1e-3
  echo "offset_low_uv = $&low_uv"
  echo "change_uv = $&change_uv"
  echo "step_uv = $&step_uv"
else
  echo "servo did not settle: out was $&worst_error V from vdd/2"
end
.endc
.end
