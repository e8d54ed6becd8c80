Comparator open-loop gain from a DC sweep
.include corner.inc
.include comparator.spice

vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
vcommon common 0 {vcm}
iref vdd ibias dc {ibias}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
xdut vdd 0 inp inn ibias out comparator

.control
op
let start = v(common) - 0.01
let stop = v(common) + 0.01

* find the trip point coarsely
dc vinp $&start $&stop 2e-5
meas dc coarse when v(out)=v(half)

* Sweep 100 uV each side of the trip point in 0.2 uV steps, so a gain near 1e5 still spans many points.
let start = coarse - 1e-4
let stop = coarse + 1e-4
dc vinp $&start $&stop 2e-7
let slope = deriv(v(out))
let first_slope = deriv(v(xdut.o1))
meas dc trip when v(out)=v(half)
meas dc total_slope find slope when v(out)=v(half)
meas dc first_stage_slope find first_slope when v(out)=v(half)
let gain_db = 20*log10(abs(total_slope))
let first_db = 20*log10(abs(first_stage_slope))
let offset_mv = (trip - v(common)[0])*1e3
print gain_db first_db offset_mv
.endc
.end
