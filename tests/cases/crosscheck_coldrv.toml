[[check]]
bench = "coldrv"
figure = "off_capacitance_ff"
cell = "ducat_coldrv_4"
pin = "Z"
kind = "capacitance"
tolerance_pct = 10

[[check]]
bench = "coldrv"
figure = "disable_from_low_ps"
cell = "ducat_coldrv_4"
pin = "Z"
kind = "timing"
related = "OE"
type = "three_state_disable"
table = "cell_rise"
slew_ns = 0.1
load_pf = 0.001
tolerance_pct = 5

[[check]]
bench = "coldrv"
figure = "disable_from_high_ps"
cell = "ducat_coldrv_4"
pin = "Z"
kind = "timing"
related = "OE"
type = "three_state_disable"
table = "cell_fall"
slew_ns = 0.1
load_pf = 0.001
tolerance_pct = 5

[[check]]
bench = "coldrv"
figure = "enable_energy_rise_fj"
cell = "ducat_coldrv_4"
pin = "Z"
kind = "energy"
related = "OE"
table = "rise_power"
slew_ns = 0.01
load_pf = 0.001
tolerance_pct = 5

[[check]]
bench = "coldrv"
figure = "enable_energy_fall_fj"
cell = "ducat_coldrv_4"
pin = "Z"
kind = "energy"
related = "OE"
table = "fall_power"
slew_ns = 0.01
load_pf = 0.001
tolerance_pct = 5
