* cc_xnor2_1: Y = A xnor B = OAI21(A, B, X) with X = NAND2(A, B). Ten devices, no inverters.
* Written from the circuit: NAND2 (X), then OAI21 pull-down (A||B) in series with X, pull-up A.B || X.
.SUBCKT cc_xnor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* NAND2: X = ~(A . B)
MN1 q B VSS VSS sg13_lv_nmos w=0.85u l=0.13u
MN2 X A q VSS sg13_lv_nmos w=0.85u l=0.13u
MP1 X B VDD VDD sg13_lv_pmos w=1.25u l=0.13u
MP2 X A VDD VDD sg13_lv_pmos w=1.25u l=0.13u
* OAI21: Y = ~((A + B) . X)
MN3 S B VSS VSS sg13_lv_nmos w=0.85u l=0.13u
MN4 S A VSS VSS sg13_lv_nmos w=0.85u l=0.13u
MN5 Y X S VSS sg13_lv_nmos w=0.85u l=0.13u
MP3 m B VDD VDD sg13_lv_pmos w=1.25u l=0.13u
MP4 Y A m VDD sg13_lv_pmos w=1.25u l=0.13u
MP5 Y X VDD VDD sg13_lv_pmos w=1.25u l=0.13u
.ENDS
