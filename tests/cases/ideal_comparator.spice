* ideal comparator of known gain, CMRR, PSRR and offset, for the bench tests

* The output is linear around vdd/2 with a gain of GAIN, so every operating point is found in one step.
* The input error holds the built-in offset and the common-mode and supply terms around VREF and VDDREF.
.subckt comparator vdd vss inp inn ibias out
+ gain=GAIN cmrr=CMRR psrr=PSRR vos=VOS vref=VREF vddref=VDDREF
rbias ibias vss 1meg
berror error vss v = v(inp) - v(inn) - vos + ((v(inp) + v(inn)) / 2 - vref) / cmrr + (v(vdd) - vddref) / psrr
bout out vss v = v(vdd) / 2 + gain * v(error)
.ends comparator
