* ducat_det2r_1, written by ducat.netlist from its hdl21 module
.SUBCKT ducat_det2r_1 CLK D RESET_B Q Q_N VDD VSS
xmpc0 clkb CLK VDD VDD sg13_lv_pmos w=0.900u l=130n ng=2 m=1
xmnc0 clkb CLK VSS VSS sg13_lv_nmos w=0.560u l=130n ng=2 m=1
xmpc1 clkp clkb VDD VDD sg13_lv_pmos w=0.900u l=130n ng=2 m=1
xmnc1 clkp clkb VSS VSS sg13_lv_nmos w=0.560u l=130n ng=2 m=1
xmpa_pass a1 clkp D VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmna_pass a1 clkb D VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpa a2 a1 VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmna a2 a1 nx VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpa_reset a2 RESET_B VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmna_reset nx RESET_B VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpa_hold a1 clkb pa VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmpa_back pa a2 VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmna_hold a1 clkp na1 VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmna_back na1 a2 VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpb_pass b1 clkb D VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnb_pass b1 clkp D VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpb b2 b1 VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnb b2 b1 ny VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpb_reset b2 RESET_B VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnb_reset ny RESET_B VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpb_hold b1 clkp pb VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmpb_back pb b2 VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnb_hold b1 clkb nb1 VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmnb_back nb1 b2 VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpma pma a2 VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmpma_clock m clkb pma VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnma_clock m clkp nma VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmnma nma a2 VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpmb pmb b2 VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmpmb_clock m clkp pmb VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnmb_clock m clkb nmb VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmnmb nmb b2 VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpqn Q_N m VDD VDD sg13_lv_pmos w=1.350u l=130n ng=3 m=1
xmnqn Q_N m VSS VSS sg13_lv_nmos w=0.840u l=130n ng=3 m=1
xmpqi qi m VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnqi qi m VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpq Q qi VDD VDD sg13_lv_pmos w=1.350u l=130n ng=3 m=1
xmnq Q qi VSS VSS sg13_lv_nmos w=0.840u l=130n ng=3 m=1
.ENDS
