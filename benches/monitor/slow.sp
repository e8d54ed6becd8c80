* brown-out monitor slow-ramp bench

* slow supply ramp and reference
vsupply vdd 0 pwl(0 0 3.6m 3.6 4.1m 3.6 5m 2.7 5.5m 2.7)
vref vref 0 dc {vref}

* Feed ibias from a PMOS mirror on vdd, so the block gets no bias at vdd = 0 and only what the mirror passes as vdd rises.
* The reference sink stops at ground, as a real bias source would, so the mirror passes ibias only once vdd clears
* the reference device's own VSG by about 0.25 V.
bsink reference 0 i = {ibias} * (1 - exp(-max(v(reference), 0) / 0.05))
xreference reference reference vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xmirror ibias reference vdd vdd sg13_hv_pmos w=2u l=4u ng=1

* device under test
xdut vdd 0 vref ibias ok monitor
cload ok 0 {cload}

.control
* Limit the step to 1 us, so vdd moves at most 1 mV between points and each crossing is interpolated inside that.
tran 1u 5.5m 0 1u

* mark the points where ok is above vdd/2
let points = length(time)
let last = points - 1
let index = vector(points)
let beyond = points + 1
let difference = v(ok) - v(vdd) / 2
let high = difference gt 0
let powered = v(vdd) gt 1

* flag each crossing between neighbouring points above 1 V
let flips = abs(high[1, last] - high[0, last - 1]) * powered[1, last] * powered[0, last - 1]
let starts = index[0, last - 1]
let edges = floor(mean(flips) * last + 0.5)
echo "edges = $&edges"

* find the first point at the peak of vdd
let top = vecmax(v(vdd))
let peaked = v(vdd) ge (top - 1e-6)
let peak = vecmin(index * peaked + beyond * (1 - peaked))

* locate the first crossing above 1 V and the first after the peak
let rising = vecmin(starts * flips + beyond * (1 - flips))
let after = starts ge peak
let falling = vecmin(starts * flips * after + beyond * (1 - flips * after))

* Read vdd where the difference interpolates to zero. A missing crossing leaves its index beyond the last point.
if rising < points
  let before = difference[rising]
  let fraction = before / (before - difference[rising + 1])
  let rising_v = v(vdd)[rising] + fraction * (v(vdd)[rising + 1] - v(vdd)[rising])
  echo "rising_v = $&rising_v"
else
  echo "ok never crossed vdd/2 above 1 V"
end
if falling < points
  let before = difference[falling]
  let fraction = before / (before - difference[falling + 1])
  let falling_v = v(vdd)[falling] + fraction * (v(vdd)[falling + 1] - v(vdd)[falling])
  echo "falling_v = $&falling_v"
else
  echo "ok never crossed vdd/2 after vdd peaked"
end
if rising < points
  if falling < points
    let hysteresis_mv = (rising_v - falling_v) * 1e3
    echo "hysteresis_mv = $&hysteresis_mv"
  end
end
.endc
.end
