* ducat_coldrv_4, written by ducat.netlist from its hdl21 module
.SUBCKT ducat_coldrv_4 A OE Z VDD VSS
xmpi oe_b OE VDD VDD sg13_lv_pmos w=640n l=130n ng=1 m=1
xmni oe_b OE VSS VSS sg13_lv_nmos w=450n l=130n ng=1 m=1
xmpa pu_b A VDD VDD sg13_lv_pmos w=640n l=130n ng=1 m=1
xmpb pu_b OE VDD VDD sg13_lv_pmos w=640n l=130n ng=1 m=1
xmna pu_b A nn VSS sg13_lv_nmos w=450n l=130n ng=1 m=1
xmnb nn OE VSS VSS sg13_lv_nmos w=450n l=130n ng=1 m=1
xmpc pd A pn VDD sg13_lv_pmos w=640n l=130n ng=1 m=1
xmpd pn oe_b VDD VDD sg13_lv_pmos w=640n l=130n ng=1 m=1
xmnc pd A VSS VSS sg13_lv_nmos w=450n l=130n ng=1 m=1
xmnd pd oe_b VSS VSS sg13_lv_nmos w=450n l=130n ng=1 m=1
xmpo Z pu_b VDD VDD sg13_lv_pmos w=4u l=130n ng=4 m=1
xmno Z pd VSS VSS sg13_lv_nmos w=2.96u l=130n ng=4 m=1
.ENDS
