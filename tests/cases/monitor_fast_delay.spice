* ideal brown-out monitor whose ok lags the comparator by known delays, for the fast bench tests

* The divider of 51, 34 and 2 units trips at 2.90 V falling and 3.00 V rising with vref at 1.2 V.
* Two matched lines delay the comparator's decision by EARLY and LATE, and ok takes COMBINE of the two copies.
* With max, ok rises after the shorter delay and falls after the longer one; with min it is the other way round.
* The two copies must overlap while high, so the delays must differ by less than the 51.3 us between the edges.
.subckt monitor vdd vss vref ibias ok
rbias ibias vss 1meg
rtop vdd tap {51 * 100k}
rmid tap low {34 * 100k}
rlow low vss {2 * 100k}

* comparator decision from 0 V to 1 V
bdecision decision vss v = 0.5 + 0.5 * tanh((v(tap) - v(vref)) / 1e-4)

* delay lines, each ended in its own impedance
tearly decision vss early vss z0=50 td=EARLY
rearly early vss 50
tlate decision vss late vss z0=50 td=LATE
rlate late vss 50

* output
bok ok vss v = v(vdd) * COMBINE(v(early), v(late))

* hysteresis switch
bsense sense vss v = v(vdd) / 2 - v(ok)
sshort low vss sense vss short
.model short sw vt=0 vh=0 ron=1m roff=1e15
.ends monitor
