Comparator delay at 10 mV overdrive
.include corner.inc
.include comparator.spice

vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
iref vdd ibias dc {ibias}
xdut vdd 0 inp inn ibias out comparator
cload out 0 {cload}

* Step inp up at 2 us and down at 35 us with 1 ns edges. The 10 us hold at vcm + 100 mV settles the down step's start.
vinn inn 0 {vcm}
vinp inp 0 pwl(0 {vcm-0.1} 2u {vcm-0.1} 2.001u {vcm+0.01} 25u {vcm+0.01} 25.001u {vcm+0.1} 35u {vcm+0.1} 35.001u {vcm-0.01})

.control
tran 5n 60u 0 20n

* measure both edges
meas tran rise_at when v(out)=v(half) rise=1 from=2u
meas tran fall_at when v(out)=v(half) fall=1 from=35u
let rise_us = (rise_at - 2.001e-6)*1e6
let fall_us = (fall_at - 35.001e-6)*1e6
print rise_us fall_us
.endc
.end
