* comparator operating-point margins bench

* supplies and bias
vsupply vdd 0 {vdd}
iref vdd ibias dc {ibias}
vhalf half 0 {vdd/2}

* device under test
xdut vdd 0 inp inn ibias out comparator
cload out 0 {cload}

* common-mode input
vinp inp 0 dc {vcm}

* The servo of the offset bench holds out at vdd/2, so the circuit sits balanced at its trip point. With inn tied
* to inp the offset would drive out to a rail and leave M6 in triode or cut off.
vexponent exponent 0 dc -2
vhold hold 0 dc {vcm}
bservo drive 0 v = v(hold) + pwr(10, v(exponent)) * (v(out) - v(half))
lservo drive inn 1e6
cservo inn 0 1

* Replicas of MT, MTC and M6, sized from the design value by `jolly-pair views`. Each is driven at its group's
* terminal voltages through ideal sources, because the extracted devices are renumbered and @ cannot reach them.
.include $ROOT/cells/comparator_op.inc

.control
dc vexponent -2 4 0.2
let last = length(v(inn)) - 1
let held = v(inn)[last]

* freeze the servo at its operating point
alter vhold dc = held
alter vexponent dc = -40
op
let error = abs(v(out) - v(half))

* margin above saturation of each replica
if error < 1e-3
  let mt_margin_mv = (v(mt_drain) - v(mt_source) - @n.xreplica_mt.nsg13_hv_nmos[vdss]) * 1e3
  let mtc_margin_mv = (v(mtc_drain) - v(mtc_source) - @n.xreplica_mtc.nsg13_hv_nmos[vdss]) * 1e3
  let m6_margin_mv = (v(m6_drain) - v(m6_source) - @n.xreplica_m6.nsg13_hv_nmos[vdss]) * 1e3
  echo "mt_margin_mv = $&mt_margin_mv"
  echo "mtc_margin_mv = $&mtc_margin_mv"
  echo "m6_margin_mv = $&m6_margin_mv"
else
  echo "servo did not settle: out is $&error V from vdd/2"
end
.endc
.end
