* brown-out monitor threshold versus temperature bench

* supply pass and reference
* Every pass rises at 10 V/ms to 3.6 V and holds 0.2 ms, then falls at the locked 1 V/ms to 2.7 V and holds 0.1 ms.
* The fall matches the slow ramp, so the comparator lags by the same amount and the threshold reads the same.
vsupply vdd 0 pwl(0 0 0.36m 3.6 0.56m 3.6 1.46m 2.7 1.56m 2.7)
vref vref 0 dc {vref}

* Feed ibias from a PMOS mirror on vdd, as in the slow-ramp bench.
* The reference sink stops at ground, as a real bias source would.
bsink reference 0 i = {ibias} * (1 - exp(-max(v(reference), 0) / 0.05))
xreference reference reference vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xmirror ibias reference vdd vdd sg13_hv_pmos w=2u l=4u ng=1

* Sense the block's own vdd pin through a 0 V source, so the mirror branches are left out.
vblock vdd block 0

* device under test
xdut block 0 vref ibias ok monitor
cload ok 0 {cload}

.control
* Keep the figures of every pass in the constant plot, because each tran opens a plot of its own.
* A pass must not use these names for vectors of its own, because let would overwrite the constant ones.
let thresholds = vector(4)
let pass = 0
let misses = 0
set labels = ( m40 27 85 125 )

foreach celsius -40 27 85 125
  let pass = pass + 1
  set label = $labels[$&pass]

  * Set the temperature with option temp, so the models are evaluated again before the tran.
  option temp=$celsius

  * Limit the step to 1 us, as on the slow ramp. ok flips inside one step, so each threshold reads to within
  * about 0.5 mV and the drift to within about 1 mV.
  tran 1u 1.56m 0 1u

  * mark the points where ok is above vdd/2
  let points = length(time)
  let last = points - 1
  let index = vector(points)
  let beyond = points + 1
  let difference = v(ok) - v(vdd) / 2
  let high = difference gt 0
  let flips = abs(high[1, last] - high[0, last - 1])
  let starts = index[0, last - 1]

  * find the first and last points at the peak of vdd
  let top = vecmax(v(vdd))
  let peaked = v(vdd) ge (top - 1e-6)
  let peak = vecmin(index * peaked + beyond * (1 - peaked))
  let hold = vecmax(index * peaked)

  * report the vdd pin current at the end of the hold
  let vdd_ua = i(vblock)[hold] * 1e6
  echo "vdd_{$label}_ua = $&vdd_ua"

  * Read vdd where the first crossing after the peak interpolates to zero.
  let after = starts ge peak
  let falling = vecmin(starts * flips * after + beyond * (1 - flips * after))
  if falling < points
    let before = difference[falling]
    let fraction = before / (before - difference[falling + 1])
    let falling_v = v(vdd)[falling] + fraction * (v(vdd)[falling + 1] - v(vdd)[falling])
    let thresholds[pass - 1] = falling_v
    echo "falling_{$label}_v = $&falling_v"
  else
    let misses = misses + 1
    echo "ok never crossed vdd/2 after vdd peaked at $celsius C"
  end
end

* report the drift only when every pass crossed
if misses = 0
  let drift_mv = (vecmax(thresholds) - vecmin(thresholds)) * 1e3
  echo "drift_mv = $&drift_mv"
else
  echo "the falling threshold is missing at some temperature, so the drift is not read"
end
.endc
.end
