* ideal brown-out monitor with a glitch on the rising ramp, for the monitor bench tests

* The divider of 51, 34 and 2 units trips at 2.90 V falling and 3.00 V rising with vref at 1.2 V.
* While vdd is between LOWER and UPPER, ok follows vdd whatever the comparator says.
.subckt monitor vdd vss vref ibias ok
rbias ibias vss 1meg
rtop vdd tap {51 * 100k}
rmid tap low {34 * 100k}
rlow low vss {2 * 100k}

* comparator with the glitch window
bcompare raw vss v = (v(vdd) > LOWER && v(vdd) < UPPER) ? v(vdd) :
+ v(vdd) * (0.5 + 0.5 * tanh((v(tap) - v(vref)) / 1e-4))
rout raw ok 1k

* hysteresis switch
bsense sense vss v = v(vdd) / 2 - v(ok)
sshort low vss sense vss short
.model short sw vt=0 vh=0 ron=1m roff=1e15
.ends monitor
