* brown-out monitor fast-ramp bench

* fast supply ramp and reference
vsupply vdd 0 pwl(0 0 3.6u 3.6 53.6u 3.6 54.5u 2.7 104.5u 2.7)
vref vref 0 dc {vref}

* Feed ibias from a PMOS mirror on vdd, as in the slow bench.
* The reference sink stops at ground, as a real bias source would.
bsink reference 0 i = {ibias} * (1 - exp(-max(v(reference), 0) / 0.05))
xreference reference reference vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xmirror ibias reference vdd vdd sg13_hv_pmos w=2u l=4u ng=1

* device under test
xdut vdd 0 vref ibias ok monitor
cload ok 0 {cload}

.control
* Limit the step to 2 ns, so vdd moves at most 2 mV between points and each time is read to a few ns.
tran 1n 104.5u 0 2n

* The delays start where vdd passes the divider's nominal targets, 3.00 V rising and 2.90 V falling.
let rising_target = 3.0
let falling_target = 2.9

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
let ups = flips * high[1, last]
let downs = flips * (1 - high[1, last])
let starts = index[0, last - 1]
let edges = floor(mean(flips) * last + 0.5)
echo "edges = $&edges"

* find the first point at the peak of vdd
let top = vecmax(v(vdd))
let peaked = v(vdd) ge (top - 1e-6)
let peak = vecmin(index * peaked + beyond * (1 - peaked))
let after = starts ge peak

* locate vdd passing each target
let over = v(vdd) ge rising_target
let passing = (1 - over[0, last - 1]) * over[1, last] * (1 - after)
let rise = vecmin(starts * passing + beyond * (1 - passing))
let under = v(vdd) le falling_target
let passing = (1 - under[0, last - 1]) * under[1, last] * after
let fall = vecmin(starts * passing + beyond * (1 - passing))

* Take the edge that leaves ok where it is when vdd passes the target. An edge before that point reads as a
* negative delay, so an early ok fails the row's lone max rather than passing as a short delay.
if rise < points
  let fraction = (rising_target - v(vdd)[rise]) / (v(vdd)[rise + 1] - v(vdd)[rise])
  let start = time[rise] + fraction * (time[rise + 1] - time[rise])
  if high[rise] > 0
    let before = starts lt rise
    let rising = vecmax((starts + 1) * ups * before) - 1
  else
    let later = starts ge rise
    let rising = vecmin(starts * ups * later + beyond * (1 - ups * later))
  end
  if rising ge 0
    if rising < points
      let fraction = difference[rising] / (difference[rising] - difference[rising + 1])
      let edge = time[rising] + fraction * (time[rising + 1] - time[rising])
      let rising_us = (edge - start) * 1e6
      echo "rising_us = $&rising_us"
    else
      echo "ok never rose through vdd/2 after vdd passed the rising target"
    end
  else
    echo "ok was high from below 1 V, so it never rose through vdd/2"
  end
else
  echo "vdd never rose through the rising target"
end

if fall < points
  let fraction = (falling_target - v(vdd)[fall]) / (v(vdd)[fall + 1] - v(vdd)[fall])
  let start = time[fall] + fraction * (time[fall + 1] - time[fall])
  if high[fall] > 0
    let later = starts ge fall
    let falling = vecmin(starts * downs * later + beyond * (1 - downs * later))
  else
    let before = (starts lt fall) * after
    let falling = vecmax((starts + 1) * downs * before) - 1
  end
  if falling ge 0
    if falling < points
      let fraction = difference[falling] / (difference[falling] - difference[falling + 1])
      let edge = time[falling] + fraction * (time[falling + 1] - time[falling])
      let falling_us = (edge - start) * 1e6
      echo "falling_us = $&falling_us"
    else
      echo "ok never fell through vdd/2 after vdd passed the falling target"
    end
  else
    echo "ok was low at the peak of vdd, so it never fell through vdd/2"
  end
else
  echo "vdd never fell through the falling target"
end
.endc
.end
