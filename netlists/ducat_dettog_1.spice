* ducat_dettog_1, written by ducat.netlist from its hdl21 module
.SUBCKT ducat_dettog_1 CLK T RESET_B Q CO VDD VSS
xmpc0 clkb CLK VDD VDD sg13_lv_pmos w=0.900u l=130n ng=2 m=1
xmnc0 clkb CLK VSS VSS sg13_lv_nmos w=0.560u l=130n ng=2 m=1
xmpc1 clkp clkb VDD VDD sg13_lv_pmos w=0.900u l=130n ng=2 m=1
xmnc1 clkp clkb VSS VSS sg13_lv_nmos w=0.560u l=130n ng=2 m=1
xmpt tb T VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnt tb T VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpx_toggle x tb qn VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnx_toggle x T qn VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpx_keep x T m VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnx_keep x tb m VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpa_pass a1 clkp x VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmna_pass a1 clkb x VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpa a2 a1 VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmna a2 a1 nx VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpa_reset a2 RESET_B VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmna_reset nx RESET_B VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpa_hold a1 clkb pa VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmpa_back pa a2 VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmna_hold a1 clkp na1 VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmna_back na1 a2 VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpb_pass b1 clkb x VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnb_pass b1 clkp x VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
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
xmpqn qn m VDD VDD sg13_lv_pmos w=0.900u l=130n ng=2 m=1
xmnqn qn m VSS VSS sg13_lv_nmos w=0.560u l=130n ng=2 m=1
xmpq Q qn VDD VDD sg13_lv_pmos w=1.350u l=130n ng=3 m=1
xmnq Q qn VSS VSS sg13_lv_nmos w=0.840u l=130n ng=3 m=1
xmpco_t con T VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmpco_q con m VDD VDD sg13_lv_pmos w=450n l=130n ng=1 m=1
xmnco_t con T nco VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmnco_q nco m VSS VSS sg13_lv_nmos w=280n l=130n ng=1 m=1
xmpco CO con VDD VDD sg13_lv_pmos w=0.900u l=130n ng=2 m=1
xmnco CO con VSS VSS sg13_lv_nmos w=0.560u l=130n ng=2 m=1
.ENDS
