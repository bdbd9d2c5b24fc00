* one inverter, with drain areas and wire capacitors in the form that Magic extracts
.subckt energy_inverter A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1.0u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
Cw0 Y VSS 2f
Cw1 Y VDD 3f
Cw2 A Y 0.5f
.ends energy_inverter
