* comparator pulse bench

* supplies and bias
vsupply vdd 0 {vdd}
iref vdd ibias dc {ibias}
vhalf half 0 {vdd/2}

* device under test
xdut vdd 0 inp inn ibias out comparator
cload out 0 {cload}

* inputs, each through 10 kohm
vinn inn_source 0 dc {vcm}
rinn inn_source inn 10k
rinp inp_source inp 10k

* Input relative to the trip point, with 10 ns edges: 10 mV below it, 100 mV above it for 1 us from 2 us, back to
* 10 mV below, then 10 mV above it from 10 us and 100 mV below it for 2 us from 16 us.
vpulse pulse 0 pwl(0 -0.01 1.995u -0.01 2.005u 0.1 2.995u 0.1 3.005u -0.01 9.995u -0.01 10.005u 0.01
+ 15.995u 0.01 16.005u -0.1 17.995u -0.1 18.005u 0.01)

* Servo: a bench-only error amplifier moves inp until out sits at vdd/2, so inp finds the trip point.
* Its gain is 10^v(exponent), swept up from 1e-2 to 1e4 so that each point starts from a converged one.
vexponent exponent 0 dc -2
vhold hold 0 dc {vcm}
bservo inp_source 0 v = v(hold) + v(pulse) - pwr(10, v(exponent)) * (v(out) - v(half))

.control
* find the trip point
dc vexponent -2 4 0.2
let last = length(v(inp)) - 1
let error = abs(v(out)[last] - v(half)[last])
if error < 1e-3
  let trip = v(inp)[last]
  let offset = trip - v(inn)[last]
  let offset_mv = offset * 1e3
  echo "offset_mv = $&offset_mv"

  * Keep the offset as a variable, because the vectors of the DC sweep are out of reach after tran.
  set offset_volts = "$&offset"

  * Freeze the servo, so that inp_source is the trip point plus the pulse.
  alter vhold dc = trip
  alter vexponent dc = -40
  tran 10n 24u 0 50n

  * count the crossings of out through vdd/2
  let points = length(time)
  let finish = points - 1
  let high = v(out) gt v(half)
  let flips = abs(high[1, finish] - high[0, finish - 1])
  let out_edges = floor(mean(flips) * finish + 0.5)
  echo "out_edges = $&out_edges"

  * Time each edge of out from the input crossing its trip point only when all five are there, so that a
  * swallowed pulse leaves a count and no failed measure.
  if out_edges eq 5
    meas tran in_up_1 when v(pulse)=0 rise=1
    meas tran in_down_1 when v(pulse)=0 fall=1
    meas tran in_up_2 when v(pulse)=0 rise=2
    meas tran in_down_2 when v(pulse)=0 fall=2
    meas tran in_up_3 when v(pulse)=0 rise=3
    meas tran out_up_1 when v(out)=v(half) rise=1
    meas tran out_down_1 when v(out)=v(half) fall=1
    meas tran out_up_2 when v(out)=v(half) rise=2
    meas tran out_down_2 when v(out)=v(half) fall=2
    meas tran out_up_3 when v(out)=v(half) rise=3
    let high_start_us = (out_up_1 - in_up_1) * 1e6
    let high_end_us = (out_down_1 - in_down_1) * 1e6
    let low_start_us = (out_down_2 - in_down_2) * 1e6
    let low_end_us = (out_up_3 - in_up_3) * 1e6
    echo "high_start_us = $&high_start_us"
    echo "high_end_us = $&high_end_us"
    echo "low_start_us = $&low_start_us"
    echo "low_end_us = $&low_end_us"
  end

  * Write the input as the model sees it, less the offset, for the model's own run.
  let drive = v(inp) - v(inn) - $offset_volts
  wrdata pulse_input.txt drive
else
  echo "servo did not settle: out is $&error V from vdd/2"
end
.endc
.end
