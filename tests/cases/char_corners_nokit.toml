[[corner]]
name = "typ_1p20V_27C"
process = "nokit"
vdd = 1.20
temp = 27
