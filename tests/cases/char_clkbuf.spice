* ports of ducat_clkbuf_4, for tests that stop before simulating it
.subckt ducat_clkbuf_4 A X VDD VSS
.ends
