* a flip-flop's ports with outputs that never move, for the characteriser's tests
.subckt char_stuck CLK D Q Q_N VDD VSS
xmpc clkb CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xmnc clkb CLK VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
xmpq Q VDD VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xmnq Q VDD VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
xmpqn Q_N Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xmnqn Q_N Q VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
.ends
