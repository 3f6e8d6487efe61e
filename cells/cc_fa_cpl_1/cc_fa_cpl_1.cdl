* cc_fa_cpl_1: full adder in complementary pass-transistor logic with restoring inverters (the CPL
* cell reviewed in 000_92d08f844684cc1e.txt), standing alone: written from the circuit.
*   input inverters:  An = ~A, Bn = ~B, Cn = ~CI
*   NMOS pass pairs:  X = B ? An : A (A^B),  XN = B ? A : An,  restored by a cross-coupled feeble PMOS pair
*                     Sb = CI ? X : XN (~S),  COb = X ? Cn : An (~CO)
*   outputs:          S = ~Sb, CO = ~COb, each with a feeble PMOS from VDD to its input, gate on the output;
*                     the output inverters switch low (NMOS 0.64 against PMOS 0.50): a pass-transistor high
*                     sits a threshold below VDD
.SUBCKT cc_fa_cpl_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN1 An A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 An A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN2 Bn B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 Bn B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN3 Cn CI VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 Cn CI VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN4 X Bn A VSS sg13_lv_nmos w=0.50u l=0.13u
MN5 X B An VSS sg13_lv_nmos w=0.50u l=0.13u
MN6 XN Bn An VSS sg13_lv_nmos w=0.50u l=0.13u
MN7 XN B A VSS sg13_lv_nmos w=0.50u l=0.13u
MP4 XN X VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP5 X XN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN8 Sb CI X VSS sg13_lv_nmos w=0.50u l=0.13u
MN9 Sb Cn XN VSS sg13_lv_nmos w=0.50u l=0.13u
MN10 COb X Cn VSS sg13_lv_nmos w=0.50u l=0.13u
MN11 COb XN An VSS sg13_lv_nmos w=0.50u l=0.13u
MN12 S Sb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP6 S Sb VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN13 CO COb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP7 CO COb VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MP8 Sb S VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP9 COb CO VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS
