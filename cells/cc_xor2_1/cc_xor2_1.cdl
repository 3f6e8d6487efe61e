* cc_xor2_1: Y = A xor B = AOI21(A, B, X) with X = NOR2(A, B). Ten devices, no inverters.
* Written from the circuit: NOR2 (X), then AOI21 pull-down A.B || X, pull-up (A||B) in series with X.
.SUBCKT cc_xor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* NOR2: X = ~(A + B)
MN1 X B VSS VSS sg13_lv_nmos w=0.85u l=0.13u
MN2 X A VSS VSS sg13_lv_nmos w=0.85u l=0.13u
MP1 q B VDD VDD sg13_lv_pmos w=1.25u l=0.13u
MP2 X A q VDD sg13_lv_pmos w=1.25u l=0.13u
* AOI21: Y = ~(A.B + X)
MN3 m B VSS VSS sg13_lv_nmos w=0.85u l=0.13u
MN4 Y A m VSS sg13_lv_nmos w=0.85u l=0.13u
MN5 Y X VSS VSS sg13_lv_nmos w=0.85u l=0.13u
MP3 S B VDD VDD sg13_lv_pmos w=1.25u l=0.13u
MP4 S A VDD VDD sg13_lv_pmos w=1.25u l=0.13u
MP5 Y X S VDD sg13_lv_pmos w=1.25u l=0.13u
.ENDS
