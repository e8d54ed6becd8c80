* comparator open-loop gain bench

* supplies and bias
vsupply vdd 0 {vdd}
iref vdd ibias dc {ibias}
vhalf half 0 {vdd/2}

* device under test
xdut vdd 0 inp inn ibias out comparator
cload out 0 {cload}

* input with half of the differential small signal
vinp inp 0 dc {vcm} ac 0.5

* Servo: a bench-only error amplifier drives inn through a large inductor and holds out at vdd/2.
* Its gain is 10^v(exponent), swept up from 1e-2 to 1e4 so that each point starts from a converged one.
vexponent exponent 0 dc -2
vhold hold 0 dc {vcm}
bservo drive 0 v = v(hold) + pwr(10, v(exponent)) * (v(out) - v(half))
lservo drive inn 1e6

* The servo capacitor carries the other half of the small signal to inn, so the drive is purely differential.
cservo inn antiphase 1
vantiphase antiphase 0 dc 0 ac 0.5 180

.control
dc vexponent -2 4 0.2
let last = length(v(inn)) - 1
let held = v(inn)[last]

* Freeze the servo at its offset, because ac recomputes the operating point.
alter vhold dc = held
alter vexponent dc = -40
op
let error = abs(v(out) - v(half))
if error < 1e-3
  ac dec 1 1 1
  let gain_db = db(v(out) / (v(inp) - v(inn)))
  echo "gain_db = $&gain_db"
else
  echo "servo did not settle: out is $&error V from vdd/2"
end
.endc
.end
