# A limits file whose corner lost its supply, for the sizer's error test
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_3v3_27"
process = "tt"
temp = 27
params = {vcm = 1.2, ibias = 2e-7, cload = 1e-12}
