* cc_fa_mxc_1: full adder after Design2 of Two New Low-Power and High-Performance Full Adders,
* section III: Sum from an XOR/XNOR pair and a
* transmission-gate mux, Cout from the 3-input capacitive MAJ-not. Written from the circuit.
* Every input pin drives the gates of one inverter only: no pin sees a capacitor or a pass
* device's diffusion (a real driver would see a larger, slower load than the Liberty's ideal ramp).
* Buffers: An = ~A, Ar = ~An; Bn = ~B, Br = ~Bn; Cn = ~CI, Cr = ~Cn.
* XOR/XNOR, full swing: H = Ar ? Bn : Br through transmission gates on Ar/An; Hn = ~H.
* Sum: Sb = H ? Cr : Cn through transmission gates on H/Hn; S = ~Sb.
* Carry: the MAJ-not of cc_majn_1 (three PMOS MOS capacitors from Ar, Br, Cr onto X, each in its own
* NWell island; a reset NMOS that holds X at VSS while R is high; its low-switching sense inverter)
* gives COb; CO = ~COb.
.SUBCKT cc_fa_mxc_1 A B CI R CO S VDD VSS
*.PININFO A:I B:I CI:I R:I CO:O S:O VDD:B VSS:B
* input buffers
MN1 An A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 An A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN11 Ar An VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP11 Ar An VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN12 Bn B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP12 Bn B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN13 Br Bn VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP13 Br Bn VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN5 Cn CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP5 Cn CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN14 Cr Cn VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP14 Cr Cn VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* H = A xor B: Bn while A = 1, Br while A = 0
MN2 H Ar Bn VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 H An Bn VDD sg13_lv_pmos w=0.96u l=0.13u
MN3 H An Br VSS sg13_lv_nmos w=0.64u l=0.13u
MP3 H Ar Br VDD sg13_lv_pmos w=0.96u l=0.13u
MN4 Hn H VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP4 Hn H VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Sb: Cr while H = 1, Cn while H = 0
MN6 Sb H Cr VSS sg13_lv_nmos w=0.64u l=0.13u
MP6 Sb Hn Cr VDD sg13_lv_pmos w=0.96u l=0.13u
MN7 Sb Hn Cn VSS sg13_lv_nmos w=0.64u l=0.13u
MP7 Sb H Cn VDD sg13_lv_pmos w=0.96u l=0.13u
MN8 S Sb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP8 S Sb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
* Carry: MAJ-not onto X, then COb = ~X and CO = ~COb
MCA Ar X Ar Ar sg13_lv_pmos w=0.85u l=1.60u
MCB Br X Br Br sg13_lv_pmos w=0.85u l=1.60u
MCC Cr X Cr Cr sg13_lv_pmos w=0.85u l=1.60u
MR X R VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN9 COb X VSS VSS sg13_lv_nmos w=0.60u l=0.30u
MP9 COb X VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN10 CO COb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP10 CO COb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ENDS
