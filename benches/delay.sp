* comparator delay bench

* supplies and bias
vsupply vdd 0 {vdd}
iref vdd ibias dc {ibias}

* device under test
xdut vdd 0 inp inn ibias out comparator
cload out 0 {cload}

* Step inp from 100 mV below inn to 10 mV above it at 2 us, then from 100 mV above to 10 mV below at 45 us.
* The 20 us hold at 100 mV above inn lets the first stage settle before the falling step.
vinn inn 0 dc {vcm}
vinp inp 0 pwl(0 {vcm-0.1} 2u {vcm-0.1} 2.001u {vcm+0.01} 25u {vcm+0.01} 25.001u {vcm+0.1} 45u {vcm+0.1} 45.001u {vcm-0.01})

.control
tran 10n 60u 0 50n
let half = v(vdd)[0] / 2

* measure both output edges from their input steps
meas tran rise_at when v(out)=half rise=1 from=2u
meas tran fall_at when v(out)=half fall=1 from=45u
let rise_us = (rise_at - 2e-6) * 1e6
let fall_us = (fall_at - 45e-6) * 1e6
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "delay_us = $&rise_us"
echo "delay_us = $&fall_us"
.endc
.end
