* clock buffer bench with no capacitor on its output
.param pins=12 pin_cap=3.0f wire_cap=20f
xdut A X VDD VSS ducat_clkbuf_4
vdd VDD 0 {vdd}
vss VSS 0 0
va A 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)
.end
