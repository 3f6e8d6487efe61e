* cc_fa_pt10_1: full adder, the 10-transistor pass-transistor XOR-XOR adder
* (Design of Low Power Single-Bit Full-Adder Cell Based on Pass-Transistor Logic, section 2). Written from the circuit: two inverters give An and Cn; three
* two-transistor muxes, PMOS passing when the select is 0 and NMOS when it is 1:
*   H = B ? An : A,   S = H ? Cn : CI,   CO = H ? CI : A.
.SUBCKT cc_fa_pt10_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN1 An A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 An A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN2 Cn CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 Cn CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* H = A xor B
MP3 H B A VDD sg13_lv_pmos w=0.96u l=0.13u
MN3 H B An VSS sg13_lv_nmos w=0.64u l=0.13u
* S = H xor CI
MP4 S H CI VDD sg13_lv_pmos w=0.96u l=0.13u
MN4 S H Cn VSS sg13_lv_nmos w=0.64u l=0.13u
* CO = ~H.A + H.CI
MP5 CO H A VDD sg13_lv_pmos w=0.96u l=0.13u
MN5 CO H CI VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
