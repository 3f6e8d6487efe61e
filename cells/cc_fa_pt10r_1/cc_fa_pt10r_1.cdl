* cc_fa_pt10r_1: the 10T pass-transistor adder's mux structure with restoring stages (24 transistors).
* Written from the circuit: inverters give An, Bn, Cn; H = B ? An : A through two transmission
* gates; Hn = ~H; transmission-gate muxes on H pass complements,
*   Sb = H ? CI : Cn,   COb = H ? Cn : An,
* and an inverter on each gives S and CO at full swing.
.SUBCKT cc_fa_pt10r_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN1 An A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 An A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN2 Bn B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 Bn B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN3 Cn CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP3 Cn CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* H = A xor B: A passes while B = 0, An while B = 1
MN4 H Bn A VSS sg13_lv_nmos w=0.64u l=0.13u
MP4 H B A VDD sg13_lv_pmos w=0.96u l=0.13u
MN5 H B An VSS sg13_lv_nmos w=0.64u l=0.13u
MP5 H Bn An VDD sg13_lv_pmos w=0.96u l=0.13u
MN6 Hn H VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP6 Hn H VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Sb: CI while H = 1, Cn while H = 0
MN7 Sb H CI VSS sg13_lv_nmos w=0.64u l=0.13u
MP7 Sb Hn CI VDD sg13_lv_pmos w=0.96u l=0.13u
MN8 Sb Hn Cn VSS sg13_lv_nmos w=0.64u l=0.13u
MP8 Sb H Cn VDD sg13_lv_pmos w=0.96u l=0.13u
* COb: Cn while H = 1, An while H = 0
MN9 COb H Cn VSS sg13_lv_nmos w=0.64u l=0.13u
MP9 COb Hn Cn VDD sg13_lv_pmos w=0.96u l=0.13u
MN10 COb Hn An VSS sg13_lv_nmos w=0.64u l=0.13u
MP10 COb H An VDD sg13_lv_pmos w=0.96u l=0.13u
MN11 S Sb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP11 S Sb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN12 CO COb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP12 CO COb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ENDS
