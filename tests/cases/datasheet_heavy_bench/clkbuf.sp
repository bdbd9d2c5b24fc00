* clock buffer bench with 20 clock pins instead of 12, 80 fF in all
.param pins=20 pin_cap=3.0f wire_cap=20f
xdut A X VDD VSS ducat_clkbuf_4
vdd VDD 0 {vdd}
vss VSS 0 0
cload X 0 {pins * pin_cap + wire_cap}
va A 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)
.end
