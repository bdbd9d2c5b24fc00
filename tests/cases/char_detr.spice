* ports of a flip-flop with reset, for tests that never simulate it
.subckt char_detr CLK D RESET_B Q Q_N VDD VSS
.ends
