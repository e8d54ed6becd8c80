* ideal brown-out monitor on a divider of known counts, for the monitor bench tests

* The divider has TOP, MID and LOW units of 100 kOhm from vdd through tap and low to vss.
* The comparator trips at tap = vref, and the switch shorts the low segment while ok is below vdd/2.
.subckt monitor vdd vss vref ibias ok
rbias ibias vss 1meg
rtop vdd tap {TOP * 100k}
rmid tap low {MID * 100k}
rlow low vss {LOW * 100k}

* comparator and output
bcompare raw vss v = v(vdd) * (0.5 + 0.5 * tanh((v(tap) - v(vref)) / 1e-4))
rout raw ok 1k

* hysteresis switch
bsense sense vss v = v(vdd) / 2 - v(ok)
sshort low vss sense vss short
.model short sw vt=0 vh=0 ron=1m roff=1e15
.ends monitor
