* cc_fa_cpl_1: full adder in complementary pass-transistor logic with restoring inverters (the CPL
* cell of Two New Low-Power and High-Performance Full Adders, section II), dual rail, standing alone: written from the circuit.
*   input inverters:  An = ~A, Bn = ~B, Cn = ~CI
*   NMOS pass pairs, each function on both rails:
*     X = B ? An : A (A^B),     XN = B ? A : An
*     Sb = CI ? X : XN (~S),    St = CI ? XN : X (S)
*     COb = X ? Cn : An (~CO),  COt = X ? CI : A (CO)
*   each rail pair restored by a cross-coupled feeble PMOS pair (0.30 um): the rail that is low
*   pulls its partner, a threshold below VDD after the pass device, up to VDD
*   outputs:          S = ~Sb, CO = ~COb
.SUBCKT cc_fa_cpl_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MN1 An A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 An A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN2 Bn B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 Bn B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN3 Cn CI VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 Cn CI VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* X = A xor B and its complement
MN4 X Bn A VSS sg13_lv_nmos w=0.50u l=0.13u
MN5 X B An VSS sg13_lv_nmos w=0.50u l=0.13u
MN6 XN Bn An VSS sg13_lv_nmos w=0.50u l=0.13u
MN7 XN B A VSS sg13_lv_nmos w=0.50u l=0.13u
MP4 X XN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP5 XN X VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* sum on both rails
MN8 Sb CI X VSS sg13_lv_nmos w=0.50u l=0.13u
MN9 Sb Cn XN VSS sg13_lv_nmos w=0.50u l=0.13u
MN10 St CI XN VSS sg13_lv_nmos w=0.50u l=0.13u
MN11 St Cn X VSS sg13_lv_nmos w=0.50u l=0.13u
MP6 Sb St VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP7 St Sb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* carry on both rails
MN12 COb X Cn VSS sg13_lv_nmos w=0.50u l=0.13u
MN13 COb XN An VSS sg13_lv_nmos w=0.50u l=0.13u
MN14 COt X CI VSS sg13_lv_nmos w=0.50u l=0.13u
MN15 COt XN A VSS sg13_lv_nmos w=0.50u l=0.13u
MP8 COb COt VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP9 COt COb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* output inverters
MN16 S Sb VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP10 S Sb VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN17 CO COb VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP11 CO COb VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ENDS
