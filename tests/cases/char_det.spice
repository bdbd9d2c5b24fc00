* dual-edge flip-flop without reset, two latches and a multiplexer, for the characteriser's tests
.subckt char_det CLK D Q Q_N VDD VSS
* clock inverter
xmpc clkb CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xmnc clkb CLK VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
* latch a, transparent while CLK is low
xmpa_pass a1 CLK D VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xmna_pass a1 clkb D VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
xmpa a2 a1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xmna a2 a1 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
xmpa_back pa a2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmpa_hold a1 clkb pa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmna_hold a1 CLK na VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xmna_back na a2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* latch b, transparent while CLK is high
xmpb_pass b1 clkb D VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xmnb_pass b1 CLK D VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
xmpb b2 b1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xmnb b2 b1 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
xmpb_back pb b2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmpb_hold b1 CLK pb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmnb_hold b1 clkb nb VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xmnb_back nb b2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* output multiplexer, the latch that holds
xmpm_a m clkb a2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xmnm_a m CLK a2 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
xmpm_b m CLK b2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xmnm_b m clkb b2 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
* outputs
xmpq Q m VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
xmnq Q m VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
xmpqn Q_N Q VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
xmnqn Q_N Q VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
.ends
