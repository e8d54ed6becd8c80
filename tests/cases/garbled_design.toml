# A design file cut off in the middle of a unit table, for the error test
cell = "comparator"
ports = ["vdd", "vss", "inp", "inn", "ibias", "out"]

[units.pair]
kind = "nmos"
w_um = 40.0
l_um =
