* cc_maj3_1: Y = MAJ(A, B, C). Mirror majority W = ~(A.B + C.(A+B)) and an output inverter.
* Written from the circuit (the textbook mirror carry stage).
.SUBCKT cc_maj3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MN2 W B n1 VSS sg13_lv_nmos w=0.70u l=0.13u
MN3 W C n2 VSS sg13_lv_nmos w=0.70u l=0.13u
MN4 n2 A VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MN5 n2 B VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP2 W B p1 VDD sg13_lv_pmos w=1.00u l=0.13u
MP3 W C p2 VDD sg13_lv_pmos w=1.00u l=0.13u
MP4 p2 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP5 p2 B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN6 Y W VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP6 Y W VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS
