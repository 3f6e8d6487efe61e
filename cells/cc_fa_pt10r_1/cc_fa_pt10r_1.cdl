* cc_fa_pt10r_1: the 10T pass-transistor adder with restoring stages (16 transistors).
* Written from the circuit: An, Cn and H = B ? An : A as in cc_fa_pt10_1; Hn = ~H restores the
* select; the muxes pass complements on Hn,
*   Sb = Hn ? Cn : CI,   COb = Hn ? An : Cn,
* and an inverter on each gives S and CO at full swing.
.SUBCKT cc_fa_pt10r_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN1 An A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 An A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN2 Cn CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 Cn CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP3 H B A VDD sg13_lv_pmos w=0.96u l=0.13u
MN3 H B An VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 Hn H VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP4 Hn H VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN5 Sb Hn Cn VSS sg13_lv_nmos w=0.64u l=0.13u
MP5 Sb Hn CI VDD sg13_lv_pmos w=0.96u l=0.13u
MN6 COb Hn An VSS sg13_lv_nmos w=0.64u l=0.13u
MP6 COb Hn Cn VDD sg13_lv_pmos w=0.96u l=0.13u
MN7 S Sb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP7 S Sb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN8 CO COb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP8 CO COb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ENDS
