* clock buffer bench whose load is written as a plain value, the 56 fF of the specification's bench
xdut A X VDD VSS ducat_clkbuf_4
vdd VDD 0 {vdd}
vss VSS 0 0
cload X 0 56f
va A 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)
.end
