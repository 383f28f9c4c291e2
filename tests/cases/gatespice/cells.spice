* cells.spice  kit cell pin orders for the deck writer tests

.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550n l=130n ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840n l=130n ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740n l=130n ng=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends

* the flop bodies are cut short; only pins and device counts matter here
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740n l=130n ng=1
XP0 Q D VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740n l=130n ng=1
XP0 Q_N D VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
XP1 L_HI net3 VDD VDD sg13_lv_pmos w=1.155u l=130n ng=1
XN1 net3 net3 VSS VSS sg13_lv_nmos w=795n l=130n ng=1
.ends

.subckt sg13g2_fill_2 VDD VSS
.ends
