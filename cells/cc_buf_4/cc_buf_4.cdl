* cc_buf_4: buffer = input inverter (A -> X) driving a four-finger output inverter (X -> Y).
.SUBCKT cc_buf_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 X A VSS VSS sg13_lv_nmos w=0.90u l=0.13u
MP0 X A VDD VDD sg13_lv_pmos w=1.35u l=0.13u
MN1 Y X VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 Y X VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 Y X VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 Y X VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 Y X VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP2 Y X VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP3 Y X VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP4 Y X VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ENDS
