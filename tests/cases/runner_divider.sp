resistor divider for the runner test

* divider
v1 top 0 dc 1
r1 top half 1k
r2 half 0 1k

.control
op
let half = v(half)
print half
.endc
.end
