* cc_fa_mxc_1: full adder after Design2 of 000_92d08f844684cc1e.txt: Sum from an XOR/XNOR pair and a
* transmission-gate mux, Cout from the 3-input capacitive MAJ-not. Written from the circuit:
* XOR/XNOR, full swing: An = ~A; H = B through a transmission gate while A = 0, H = ~B from an
* inverter of B supplied by A (PMOS) and An (NMOS) while A = 1; Hn = ~H.
* Sum: Cn = ~CI; Sb = H ? CI : Cn through transmission gates on H/Hn; S = ~Sb.
* Carry: the MAJ-not of cc_majn_1 (three PMOS MOS capacitors from A, B, CI onto X, each in its own
* NWell island; a reset NMOS that holds X at VSS while R is high; its low-switching sense inverter)
* gives COb; CO = ~COb.
.SUBCKT cc_fa_mxc_1 A B CI R CO S VDD VSS
*.PININFO A:I B:I CI:I R:I CO:O S:O VDD:B VSS:B
MN1 An A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 An A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* H = A xor B
MN2 H An B VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 H A B VDD sg13_lv_pmos w=0.96u l=0.13u
MN3 H B An VSS sg13_lv_nmos w=0.64u l=0.13u
MP3 H B A VDD sg13_lv_pmos w=0.96u l=0.13u
MN4 Hn H VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP4 Hn H VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN5 Cn CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP5 Cn CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Sb: CI while H = 1, Cn while H = 0
MN6 Sb H CI VSS sg13_lv_nmos w=0.64u l=0.13u
MP6 Sb Hn CI VDD sg13_lv_pmos w=0.96u l=0.13u
MN7 Sb Hn Cn VSS sg13_lv_nmos w=0.64u l=0.13u
MP7 Sb H Cn VDD sg13_lv_pmos w=0.96u l=0.13u
MN8 S Sb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP8 S Sb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Carry: MAJ-not onto X, then COb = ~X and CO = ~COb
MCA A X A A sg13_lv_pmos w=0.85u l=1.60u
MCB B X B B sg13_lv_pmos w=0.85u l=1.60u
MCC CI X CI CI sg13_lv_pmos w=0.85u l=1.60u
MR X R VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN9 COb X VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP9 COb X VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN10 CO COb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP10 CO COb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ENDS
