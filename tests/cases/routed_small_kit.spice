* three cells in the kit's form, cut down to a device each, for the routed netlist reader
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
MN0 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
MN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
MP0 L_HI VSS VDD VDD sg13_lv_pmos w=0.66u l=0.13u
.ends
