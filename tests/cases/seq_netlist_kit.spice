* cells of the small netlist tests, with the kit's pin order
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
XN0 net1 A_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN1 Y B net2 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 Q CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
.subckt sg13g2_tielo L_LO VDD VSS
XN1 L_LO net1 VSS VSS sg13_lv_nmos w=0.88u l=0.13u
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
