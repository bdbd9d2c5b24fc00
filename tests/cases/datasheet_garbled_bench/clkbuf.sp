* clock buffer bench whose load ends in an operator with nothing after it
.param pins=12 pin_cap=3.0f wire_cap=20f
xdut A X VDD VSS ducat_clkbuf_4
vdd VDD 0 {vdd}
vss VSS 0 0
cload X 0 {pins * pin_cap +}
va A 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)
.end
