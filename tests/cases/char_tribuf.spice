* ports of a three-state buffer, for tests that never simulate it
.subckt char_tribuf A OE Z VDD VSS
.ends
