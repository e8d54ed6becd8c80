# A design file whose group names a unit that is not defined, for the error test
cell = "comparator"
ports = ["vdd", "vss", "inp", "inn", "ibias", "out"]

[units.pair]
kind = "nmos"
w_um = 40.0
l_um = 1.0
ng = 4

[[groups]]
name = "M1"
role = "input"
unit = "missing"
count = 2
drain = "d1"
gate = "inn"
source = "tail"
row = "pair"
