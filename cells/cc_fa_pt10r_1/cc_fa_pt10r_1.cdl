* cc_fa_pt10r_1: the 10T pass-transistor adder's mux structure with restoring stages (28 transistors).
* Written from the circuit: inverters give An, Bn, Cn and Ar = ~An; H = B ? An : Ar through two transmission
* gates; Hn = ~H; transmission-gate muxes on H pass complements,
*   Sb = H ? Cr : Cn  (Cr = ~Cn, a buffered CI),   COb = H ? Cn : An,
* and an inverter on each gives S and CO at full swing.
.SUBCKT cc_fa_pt10r_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN1 An A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 An A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN2 Bn B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 Bn B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN3 Cn CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP3 Cn CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Ar = ~An, Cr = ~Cn: A and CI drive gates only (a pin into a transmission gate would load its
* driver in a way an ideal-ramp Liberty table does not hold)
MN14 Ar An VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP14 Ar An VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN13 Cr Cn VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP13 Cr Cn VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* H = A xor B: Ar (= A) passes while B = 0, An while B = 1
MN4 H Bn Ar VSS sg13_lv_nmos w=0.64u l=0.13u
MP4 H B Ar VDD sg13_lv_pmos w=0.96u l=0.13u
MN5 H B An VSS sg13_lv_nmos w=0.64u l=0.13u
MP5 H Bn An VDD sg13_lv_pmos w=0.96u l=0.13u
MN6 Hn H VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP6 Hn H VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Sb: Cr (= CI) while H = 1, Cn while H = 0
MN7 Sb H Cr VSS sg13_lv_nmos w=0.64u l=0.13u
MP7 Sb Hn Cr VDD sg13_lv_pmos w=0.96u l=0.13u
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
