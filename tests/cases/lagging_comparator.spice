* comparator whose output lags behind a resistor, for the pulse bench test

* The drive is linear around vdd/2 with a gain of 1e4 and an offset of VOS, clamped to the rails. RLAG and the
* bench's load then delay each edge of out by a known time constant.
.subckt comparator vdd vss inp inn ibias out
rbias ibias vss 1meg
bdrive drive vss v = max(0, min(v(vdd), v(vdd) / 2 + 1e4 * (v(inp) - v(inn) - VOS)))
rlag drive out RLAG
.ends comparator
