* ideal brown-out monitor with a start-up glitch and a 1 us delay, for the fast bench tests

* The divider of 51, 34 and 2 units trips at 2.90 V falling and 3.00 V rising with vref at 1.2 V.
* A matched line delays the comparator's decision by 1 us on both edges.
* While vdd is between LOWER and UPPER, ok follows vdd whatever the decision says.
.subckt monitor vdd vss vref ibias ok
rbias ibias vss 1meg
rtop vdd tap {51 * 100k}
rmid tap low {34 * 100k}
rlow low vss {2 * 100k}

* comparator decision from 0 V to 1 V, delayed
bdecision decision vss v = 0.5 + 0.5 * tanh((v(tap) - v(vref)) / 1e-4)
tdelay decision vss delayed vss z0=50 td=1u
rdelay delayed vss 50

* output with the glitch window
bok ok vss v = (v(vdd) > LOWER && v(vdd) < UPPER) ? v(vdd) : v(vdd) * v(delayed)

* hysteresis switch
bsense sense vss v = v(vdd) / 2 - v(ok)
sshort low vss sense vss short
.model short sw vt=0 vh=0 ron=1m roff=1e15
.ends monitor
