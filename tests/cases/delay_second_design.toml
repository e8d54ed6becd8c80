# A second sizing with half the sink of a3931a9's design (7 units of the new mirror unit), drawn and extracted to check the delay model on a design that the calibration did not use; written by the sizer's grid code and kept unchanged.

cell = "comparator"
ports = ["vdd", "vss", "inp", "inn", "ibias", "out"]

[units.bias_n]
kind = "nmos"
w_um = 7.5
l_um = 4.0
ng = 1

[units.cascode]
kind = "nmos"
w_um = 8.0
l_um = 1.0
ng = 1

[units.cascode_bias]
kind = "nmos"
w_um = 0.75
l_um = 16.0
ng = 1

[units.load]
kind = "pmos"
w_um = 0.5
l_um = 6.0
ng = 1

[units.mirror]
kind = "nmos"
w_um = 30.0
l_um = 4.0
ng = 4

[units.pair]
kind = "nmos"
w_um = 15.0
l_um = 0.6
ng = 4

[units.second]
kind = "pmos"
w_um = 1.14
l_um = 4.0
ng = 1

[units.source]
kind = "pmos"
w_um = 0.5
l_um = 8.0
ng = 1

[[groups]]
name = "MB"
role = "reference diode"
unit = "mirror"
count = 2
drain = "ibias"
gate = "ibias"
source = "vss"
row = "nbias"

[[groups]]
name = "MT"
role = "tail mirror"
unit = "mirror"
count = 8
drain = "tm"
gate = "ibias"
source = "vss"
row = "nbias"

[[groups]]
name = "MTC"
role = "tail cascode"
unit = "cascode"
count = 16
drain = "tail"
gate = "vcasc"
source = "tm"
row = "nbias"

[[groups]]
name = "MBN"
role = "cascode-bias sink"
unit = "bias_n"
count = 1
drain = "pb"
gate = "ibias"
source = "vss"
row = "nbias"

[[groups]]
name = "MBC"
role = "cascode-bias diode"
unit = "cascode_bias"
count = 1
drain = "vcasc"
gate = "vcasc"
source = "vss"
row = "nbias"

[[groups]]
name = "M6"
role = "second-stage sink"
unit = "mirror"
count = 7
drain = "out"
gate = "ibias"
source = "vss"
row = "nbias"

[[groups]]
name = "M1"
role = "input, diode side"
unit = "pair"
count = 4
drain = "d1"
gate = "inn"
source = "tail"
row = "pair"

[[groups]]
name = "M2"
role = "input, output side"
unit = "pair"
count = 4
drain = "o1"
gate = "inp"
source = "tail"
row = "pair"

[[groups]]
name = "M3"
role = "load diode"
unit = "load"
count = 2
drain = "d1"
gate = "d1"
source = "vdd"
row = "load"

[[groups]]
name = "M4"
role = "load output"
unit = "load"
count = 2
drain = "o1"
gate = "d1"
source = "vdd"
row = "load"

[[groups]]
name = "M5"
role = "second stage"
unit = "second"
count = 1
drain = "out"
gate = "o1"
source = "vdd"
row = "pbias"

[[groups]]
name = "MPB"
role = "cascode-bias PMOS diode"
unit = "source"
count = 1
drain = "pb"
gate = "pb"
source = "vdd"
row = "pbias"

[[groups]]
name = "MPC"
role = "cascode-bias source"
unit = "source"
count = 1
drain = "vcasc"
gate = "pb"
source = "vdd"
row = "pbias"
