* ducat_clkbuf_4, written by ducat.netlist from its hdl21 module
.SUBCKT ducat_clkbuf_4 A X VDD VSS
xmp0 n1 A VDD VDD sg13_lv_pmos w=1.38u l=130n ng=2 m=1
xmn0 n1 A VSS VSS sg13_lv_nmos w=820n l=130n ng=2 m=1
xmp1 X n1 VDD VDD sg13_lv_pmos w=4.48u l=130n ng=4 m=1
xmn1 X n1 VSS VSS sg13_lv_nmos w=2.6u l=130n ng=4 m=1
.ENDS
