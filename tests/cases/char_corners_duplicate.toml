[[corner]]
name = "typ_1p20V_27C"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "typ_1p20V_27C"
process = "ss"
vdd = 1.08
temp = 125
