* cc_tiehi: tie-high. PMOS pulls H to VDD, gated by n; NMOS holds n at VSS, gated by H.
.SUBCKT cc_tiehi H VDD VSS
*.PININFO H:O VDD:B VSS:B
MP0 H n VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN0 n H VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS
