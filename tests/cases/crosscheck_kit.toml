[[check]]
bench = "kitbuf"
figure = "rise_delay_ps"
lib = "LIBRARY"
cell = "sg13g2_buf_4"
pin = "X"
kind = "timing"
related = "A"
type = "combinational"
table = "cell_rise"
slew_ns = 0.0966
load_pf = 0.0936
tolerance_pct = 5

[[check]]
bench = "kitbuf"
figure = "fall_delay_ps"
lib = "LIBRARY"
cell = "sg13g2_buf_4"
pin = "X"
kind = "timing"
related = "A"
type = "combinational"
table = "cell_fall"
slew_ns = 0.0966
load_pf = 0.0936
tolerance_pct = 5

[[check]]
bench = "kitbuf"
figure = "slow_rise_delay_ps"
lib = "LIBRARY"
cell = "sg13g2_buf_4"
pin = "X"
kind = "timing"
related = "A"
type = "combinational"
table = "cell_rise"
slew_ns = 0.3294
load_pf = 0.0936
tolerance_pct = 5

[[check]]
bench = "kitbuf"
figure = "slow_fall_delay_ps"
lib = "LIBRARY"
cell = "sg13g2_buf_4"
pin = "X"
kind = "timing"
related = "A"
type = "combinational"
table = "cell_fall"
slew_ns = 0.3294
load_pf = 0.0936
tolerance_pct = 5
