* ports of a toggle flip-flop with carry and reset, for tests that never simulate it
.subckt char_togr CLK T RESET_B Q CO VDD VSS
.ends
