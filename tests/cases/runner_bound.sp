inverting loop with no operating point for the runner step-bound test

* The loop has no solution, so every bounded stepping method runs out.
b1 a 0 v = v(a) < 0.5 ? 1 : 0
r1 a 0 1k

.control
op
let va = v(a)
print va
.endc
.end
