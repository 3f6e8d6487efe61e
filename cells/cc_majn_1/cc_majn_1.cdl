* cc_majn_1: Y = not MAJ(A, B, C), capacitive. Written from the circuit:
* three PMOS MOS capacitors from the inputs onto X (gate on X; source, drain and bulk on the input,
* each in its own NWell island), a reset NMOS that holds X at VSS while R is high, and a sense
* inverter (sizes from the studies in char/majnot: docs/reports/majn.md; the inverter from the
* sweep on the extracted cell, docs/reports/majn_study/invsweep_refine2.txt: NMOS 0.6 x 0.30 um,
* PMOS 0.8 x 0.13 um).
.SUBCKT cc_majn_1 A B C R Y VDD VSS
*.PININFO A:I B:I C:I R:I Y:O VDD:B VSS:B
MCA A X A A sg13_lv_pmos w=0.85u l=1.60u
MCB B X B B sg13_lv_pmos w=0.85u l=1.60u
MCC C X C C sg13_lv_pmos w=0.85u l=1.60u
MR X R VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN Y X VSS VSS sg13_lv_nmos w=0.60u l=0.30u
MP Y X VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ENDS
