[[corner]]
name = "typ_1p20V_27C"
process = "tt"
vdd = nan
temp = 27
