* ideal brown-out monitor whose reference moves with temperature, for the temperature bench tests

* The divider has 51, 34 and 2 units of 100 kOhm, all with the same temperature coefficient, so its ratio holds.
* The comparator trips at tap = vref + SHIFT, where SHIFT is an expression in temper (in volts).
.subckt monitor vdd vss vref ibias ok
rbias ibias vss 1meg
rtop vdd tap 5.1meg tc1=2e-3
rmid tap low 3.4meg tc1=2e-3
rlow low vss 200k tc1=2e-3

* reference shift
bshift shift vss v = SHIFT

* comparator and output
bcompare raw vss v = v(vdd) * (0.5 + 0.5 * tanh((v(tap) - v(vref) - v(shift)) / 1e-4))
rout raw ok 1k

* hysteresis switch
bsense sense vss v = v(vdd) / 2 - v(ok)
sshort low vss sense vss short
.model short sw vt=0 vh=0 ron=1m roff=1e15
.ends monitor
