deck with an unknown model for the runner test

* a transistor whose model is not defined anywhere
v1 d 0 dc 1
m1 d d 0 0 missing_model w=1u l=1u

.control
op
let current = -i(v1)
print current
.endc
.end
