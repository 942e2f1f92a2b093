* cells of the phases stress case
.subckt phases avdd avss in out
xn out in avss avss sg13_hv_nmos w=1u l=0.45u
xp out in avdd avdd sg13_hv_pmos w=2u l=0.4u
.ends phases

.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends sg13g2_buf_1
