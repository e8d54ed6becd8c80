# Monitor design value typed out for the tests, with the divider counts 51, 34 and 2

[resistor]
w_um = 0.5
l_um = 13.0

[divider]
top = 51
mid = 34
low = 2

[switch]
kind = "nmos"
w_um = 4.0
l_um = 0.45
ng = 2

[first_inverter.nmos]
kind = "nmos"
w_um = 0.5
l_um = 0.45
ng = 1

[first_inverter.pmos]
kind = "pmos"
w_um = 1.0
l_um = 0.45
ng = 1

[second_inverter.nmos]
kind = "nmos"
w_um = 1.0
l_um = 0.45
ng = 1

[second_inverter.pmos]
kind = "pmos"
w_um = 2.0
l_um = 0.45
ng = 1
