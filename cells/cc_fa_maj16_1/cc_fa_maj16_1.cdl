* cc_fa_maj16_1: the majority-based full adder of A Low Power Area Efficient Design for 1-bit Full Adder Cell,
* section II.A, for 1.2 V lv devices.
* Written from the circuit: CO from the capacitive majority (three PMOS MOS capacitors from the
* inputs onto X, gate on X, each in its own NWell island; a reset NMOS holding X at VSS while R is
* high; the sense inverter X -> COb, sized as cc_majn_1's; an inverter COb -> CO). S through a mux
* on sel = OR(A,B,CI) . NAND(A,B,CI): N = NOR3, O = ~N, D = NAND3, Z = NAND2(O, D) = ~sel,
* L = ~Z = sel; transmission gates pass Sb = L ? CO : COb, and an inverter gives S = ~Sb.
.SUBCKT cc_fa_maj16_1 A B CI R CO S VDD VSS
*.PININFO A:I B:I CI:I R:I CO:O S:O VDD:B VSS:B
MCA A X A A sg13_lv_pmos w=0.85u l=1.60u
MCB B X B B sg13_lv_pmos w=0.85u l=1.60u
MCC CI X CI CI sg13_lv_pmos w=0.85u l=1.60u
MR X R VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN1 COb X VSS VSS sg13_lv_nmos w=0.60u l=0.30u
MP1 COb X VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN2 CO COb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 CO COb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* N = NOR3(A, B, CI)
MN3 N A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 N B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN5 N CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP3 N A n1 VDD sg13_lv_pmos w=0.96u l=0.13u
MP4 n1 B n2 VDD sg13_lv_pmos w=0.96u l=0.13u
MP5 n2 CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* O = ~N = OR(A, B, CI)
MN6 O N VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP6 O N VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* D = NAND3(A, B, CI)
MN7 D A n3 VSS sg13_lv_nmos w=0.64u l=0.13u
MN8 n3 B n4 VSS sg13_lv_nmos w=0.64u l=0.13u
MN9 n4 CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP7 D A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP8 D B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP9 D CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Z = NAND2(D, O) = ~sel, L = ~Z = sel
MN10 Z O n5 VSS sg13_lv_nmos w=0.64u l=0.13u
MN11 n5 D VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP10 Z O VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP11 Z D VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN12 L Z VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP12 L Z VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Sb: CO while L = 1, COb while L = 0
MN13 Sb L CO VSS sg13_lv_nmos w=0.64u l=0.13u
MP13 Sb Z CO VDD sg13_lv_pmos w=0.96u l=0.13u
MN14 Sb Z COb VSS sg13_lv_nmos w=0.64u l=0.13u
MP14 Sb L COb VDD sg13_lv_pmos w=0.96u l=0.13u
MN15 S Sb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP15 S Sb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ENDS
