Comparator offset at both common-mode ends
.include corner.inc
.include comparator.spice

vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
iref vdd ibias dc {ibias}
vinp inp 0 0.9
vinn inn 0 0.9
xdut vdd 0 inp inn ibias out comparator

.control

* trip point at vcm 0.9 V
alter vinn dc=0.9
dc vinp 0.88 0.92 2e-5
meas dc coarse_low when v(out)=v(half)
let start = coarse_low - 1e-4
let stop = coarse_low + 1e-4
dc vinp $&start $&stop 2e-7
meas dc trip_low when v(out)=v(half)
let offset_low_mv = (trip_low - 0.9)*1e3
print offset_low_mv

* trip point at vcm 1.5 V
alter vinn dc=1.5
dc vinp 1.48 1.52 2e-5
meas dc coarse_high when v(out)=v(half)
let start = coarse_high - 1e-4
let stop = coarse_high + 1e-4
dc vinp $&start $&stop 2e-7
meas dc trip_high when v(out)=v(half)
let offset_high_mv = (trip_high - 1.5)*1e3
print offset_high_mv
.endc
.end
